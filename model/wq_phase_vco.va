// Divided-phase oscillator: the QVCO and its dividers as one phase integrator for long loop runs
`include "disciplines.vams"
`include "constants.vams"

module wq_phase_vco(fdiv, fdiv_logic, win_logic, vtune, b0, b1, b2, b3, en, rst, skew, vdd, vss);
    inout fdiv, fdiv_logic, win_logic, vtune, b0, b1, b2, b3, en, rst, skew, vdd, vss;
    electrical fdiv, fdiv_logic, win_logic, vtune, b0, b1, b2, b3, en, rst, skew, vdd, vss;
    electrical phase;

    // band table: output frequency at vtune vlo, vmid and vhi, band code 0 lowest
    parameter real flo0 = 2.2300e+09;
    parameter real flo1 = 2.2600e+09;
    parameter real flo2 = 2.2900e+09;
    parameter real flo3 = 2.3200e+09;
    parameter real flo4 = 2.3500e+09;
    parameter real flo5 = 2.3800e+09;
    parameter real flo6 = 2.4100e+09;
    parameter real flo7 = 2.4400e+09;
    parameter real flo8 = 2.4700e+09;
    parameter real flo9 = 2.5000e+09;
    parameter real flo10 = 2.5300e+09;
    parameter real flo11 = 2.5600e+09;
    parameter real flo12 = 2.5900e+09;
    parameter real flo13 = 2.6200e+09;
    parameter real flo14 = 2.6500e+09;
    parameter real flo15 = 2.6800e+09;
    parameter real fmid0 = 2.2500e+09;
    parameter real fmid1 = 2.2800e+09;
    parameter real fmid2 = 2.3100e+09;
    parameter real fmid3 = 2.3400e+09;
    parameter real fmid4 = 2.3700e+09;
    parameter real fmid5 = 2.4000e+09;
    parameter real fmid6 = 2.4300e+09;
    parameter real fmid7 = 2.4600e+09;
    parameter real fmid8 = 2.4900e+09;
    parameter real fmid9 = 2.5200e+09;
    parameter real fmid10 = 2.5500e+09;
    parameter real fmid11 = 2.5800e+09;
    parameter real fmid12 = 2.6100e+09;
    parameter real fmid13 = 2.6400e+09;
    parameter real fmid14 = 2.6700e+09;
    parameter real fmid15 = 2.7000e+09;
    parameter real fhi0 = 2.2750e+09;
    parameter real fhi1 = 2.3050e+09;
    parameter real fhi2 = 2.3350e+09;
    parameter real fhi3 = 2.3650e+09;
    parameter real fhi4 = 2.3950e+09;
    parameter real fhi5 = 2.4250e+09;
    parameter real fhi6 = 2.4550e+09;
    parameter real fhi7 = 2.4850e+09;
    parameter real fhi8 = 2.5150e+09;
    parameter real fhi9 = 2.5450e+09;
    parameter real fhi10 = 2.5750e+09;
    parameter real fhi11 = 2.6050e+09;
    parameter real fhi12 = 2.6350e+09;
    parameter real fhi13 = 2.6650e+09;
    parameter real fhi14 = 2.6950e+09;
    parameter real fhi15 = 2.7250e+09;
    parameter real vlo = 0.4;
    parameter real vmid = 0.85;
    parameter real vhi = 1.3;

    parameter real n_div = 32 from (0:inf);
    parameter real latency = 0.67e-9 from [0:inf);
    parameter real rise = 100e-12 from (0:inf);
    parameter integer dead = 0 from [0:1];

    // the phase node relaxes to its reset value with this time constant while rst is high
    parameter real reset_tau = 100e-12 from (0:inf);

    // output stages
    parameter real rout = 1e3 from (0:inf);
    parameter real cout = 30e-15 from (0:inf);

    real supply, w0, w1, w2, w3, product, flo, fmid, fhi, glo, gmid, ghi;
    real v, slope_lo, slope_hi, slope, curve, f, fnow, running, hold, held_high, start, sharp, x, xl, mask, mask_logic;
    real level_div, level_logic, level_win;
    integer k;

    analog function real weight;
        input v, threshold;
        real v, threshold;
        weight = 0.5 * (1 + tanh((v - threshold) / 0.05));
    endfunction

    // square wave of the divided phase: rising at whole cycles, falling half way
    analog function real square;
        input cycles, sharpness;
        real cycles, sharpness;
        square = 0.5 * (1 + tanh(sharpness * sin(`M_TWO_PI * cycles)));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // band: multilinear blend of the table, exact at logic levels
        w0 = weight(V(b0, vss), 0.5 * supply);
        w1 = weight(V(b1, vss), 0.5 * supply);
        w2 = weight(V(b2, vss), 0.5 * supply);
        w3 = weight(V(b3, vss), 0.5 * supply);
        glo = 0;
        gmid = 0;
        ghi = 0;
        for (k = 0; k < 16; k = k + 1) begin
            case (k)
                0: begin flo = flo0; fmid = fmid0; fhi = fhi0; end
                1: begin flo = flo1; fmid = fmid1; fhi = fhi1; end
                2: begin flo = flo2; fmid = fmid2; fhi = fhi2; end
                3: begin flo = flo3; fmid = fmid3; fhi = fhi3; end
                4: begin flo = flo4; fmid = fmid4; fhi = fhi4; end
                5: begin flo = flo5; fmid = fmid5; fhi = fhi5; end
                6: begin flo = flo6; fmid = fmid6; fhi = fhi6; end
                7: begin flo = flo7; fmid = fmid7; fhi = fhi7; end
                8: begin flo = flo8; fmid = fmid8; fhi = fhi8; end
                9: begin flo = flo9; fmid = fmid9; fhi = fhi9; end
                10: begin flo = flo10; fmid = fmid10; fhi = fhi10; end
                11: begin flo = flo11; fmid = fmid11; fhi = fhi11; end
                12: begin flo = flo12; fmid = fmid12; fhi = fhi12; end
                13: begin flo = flo13; fmid = fmid13; fhi = fhi13; end
                14: begin flo = flo14; fmid = fmid14; fhi = fhi14; end
                default: begin flo = flo15; fmid = fmid15; fhi = fhi15; end
            endcase
            product = ((k % 2) ? w0 : 1 - w0) * (((k / 2) % 2) ? w1 : 1 - w1)
                    * (((k / 4) % 2) ? w2 : 1 - w2) * (((k / 8) % 2) ? w3 : 1 - w3);
            glo = glo + product * flo;
            gmid = gmid + product * fmid;
            ghi = ghi + product * fhi;
        end

        // tuning curve: parabola through the three points, straight beyond the outer two
        slope_lo = (gmid - glo) / (vmid - vlo);
        slope_hi = (ghi - gmid) / (vhi - vmid);
        curve = (slope_hi - slope_lo) / (vhi - vlo);
        slope = slope_lo + curve * (vmid - vlo);
        v = V(vtune, vss);
        if (v < vlo)
            f = glo + (slope - 2 * curve * (vmid - vlo)) * (v - vlo);
        else if (v > vhi)
            f = ghi + (slope + 2 * curve * (vhi - vmid)) * (v - vhi);
        else
            f = gmid + slope * (v - vmid) + curve * (v - vmid) * (v - vmid);
        running = dead ? 0 : weight(V(en, vss), 0.5 * supply);
        fnow = max(running * f, 0);

        // Divided phase in output cycles. While rst is high it rests just behind a rising edge,
        // so the first counted edge comes n_div oscillator cycles plus the latency after release.
        // The outputs are held high from a lower rst threshold than the phase, so the phase's
        // return to rest never shows as edges.
        hold = weight(V(rst, vss), 0.7 * supply);
        held_high = weight(V(rst, vss), 0.3 * supply);
        start = -latency * fnow / n_div;
        I(phase, vss) <+ 1e-12 * (ddt(V(phase, vss)) - (1 - hold) * fnow / n_div
                                  - hold * (start - V(phase, vss)) / reset_tau);

        // edges of the chosen rise time, the first half cycle held high
        x = V(phase, vss);
        xl = x - V(skew, vss) * 1e-9 * fnow / n_div;
        sharp = 2.2 / (`M_TWO_PI * rise * max(fnow, 1e8) / n_div);
        mask = (1 - held_high) * 0.5 * (1 + tanh((x - 0.25) / 0.02));
        mask_logic = (1 - held_high) * 0.5 * (1 + tanh((xl - 0.25) / 0.02));
        level_div = 1 - mask + mask * square(x, sharp);
        level_logic = 1 - mask_logic + mask_logic * square(xl, sharp);
        level_win = (1 - held_high) * 0.5 * (1 + tanh((xl - 0.5) / 0.02)) * square(xl + 0.25, sharp);

        I(fdiv, vss) <+ (V(fdiv, vss) - supply * level_div) / rout + ddt(cout * V(fdiv, vss));
        I(fdiv_logic, vss) <+ (V(fdiv_logic, vss) - supply * level_logic) / rout
                              + ddt(cout * V(fdiv_logic, vss));
        I(win_logic, vss) <+ (V(win_logic, vss) - supply * level_win) / rout
                             + ddt(cout * V(win_logic, vss));
    end
endmodule
