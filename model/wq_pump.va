// Charge pump with code-scaled current, compliance roll-off and preset switch
`include "disciplines.vams"

module wq_pump(up, dn, en, icode0, icode1, icode2, vpre, vpsel, vmid, vend, vcp, vdd, vss);
    inout up, dn, en, icode0, icode1, icode2, vpre, vpsel, vmid, vend, vcp, vdd, vss;
    electrical up, dn, en, icode0, icode1, icode2, vpre, vpsel, vmid, vend, vcp, vdd, vss;
    electrical age;

    parameter real iunit = 100e-6 from (0:inf);
    parameter real mismatch = 0 from (-1:1);
    parameter real vknee = 0.1 from (0:inf);
    parameter real rpre = 400 from (0:inf);
    parameter real vwindow = 0.3 from (0:inf);

    // enable transient: the current is enable_excess high enable_at after en rises, and the
    // excess decays with enable_tau (times in seconds)
    parameter real enable_excess = 0 from [-1:1];
    parameter real enable_at = 0 from [0:inf);
    parameter real enable_tau = 1e-9 from (0:inf);

    real supply, wup, wdn, wen, wpre, wsel, code, icp, headroom_up, headroom_dn, excess;

    // smoothstep from 0 to 1 across threshold +- halfwidth, exact outside it
    analog function real level;
        input v, threshold, halfwidth;
        real v, threshold, halfwidth, x;
        begin
            x = min(max((v - threshold) / (2 * halfwidth) + 0.5, 0), 1);
            level = x * x * (3 - 2 * x);
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        wup = level(V(up, vss), 0.5 * supply, vwindow);
        wdn = level(V(dn, vss), 0.5 * supply, vwindow);
        wen = level(V(en, vss), 0.5 * supply, vwindow);
        wpre = level(V(vpre, vss), 0.5 * supply, vwindow);
        wsel = level(V(vpsel, vss), 0.5 * supply, vwindow);
        code = level(V(icode0, vss), 0.5 * supply, vwindow)
             + 2 * level(V(icode1, vss), 0.5 * supply, vwindow)
             + 4 * level(V(icode2, vss), 0.5 * supply, vwindow);

        // V(age) is the time since en rose in us; it drops back within about 1 ns when en
        // falls, and a pump enabled from the operating point sits at 1e4 us, with no excess
        I(age, vss) <+ ddt(1e-6 * V(age, vss)) - wen + (1 - wen) * V(age, vss) / 1e-3
                       + V(age, vss) / 1e4;
        excess = enable_excess * exp(-max(1e-6 * V(age, vss) - enable_at, 0) / enable_tau);
        icp = wen * iunit * (code + 1) * (1 + excess);

        // current falls off within vknee of either rail
        headroom_up = tanh((supply - V(vcp, vss)) / vknee);
        headroom_dn = tanh(V(vcp, vss) / vknee);

        // mismatch is the fractional excess of the up current
        I(vcp, vss) <+ -icp * (1 + 0.5 * mismatch) * wup * headroom_up
                       + icp * (1 - 0.5 * mismatch) * wdn * headroom_dn;

        // preset to vmid, or to vend with vpsel
        I(vcp, vmid) <+ wpre * (1 - wsel) * V(vcp, vmid) / rpre;
        I(vcp, vend) <+ wpre * wsel * V(vcp, vend) / rpre;
    end
endmodule
