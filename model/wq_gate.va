// Two-input gate with enable, continuous in time
`include "disciplines.vams"

module wq_gate(a, b, en, y, vdd, vss);
    inout a, b, en, y, vdd, vss;
    electrical a, b, en, y, vdd, vss;

    // op: 0 buffer, 1 inverter, 2 and, 3 or, 4 xor, 5 xnor, 6 comparator a - b
    parameter integer op = 0 from [0:6];
    parameter real vwindow = 0.3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real cout = 10e-15 from (0:inf);

    real supply, wa, wb, wd, wen, out;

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
        supply = max(V(vdd, vss), 0.1);
        wa = level(V(a, vss), 0.5 * supply, vwindow);
        wb = level(V(b, vss), 0.5 * supply, vwindow);
        wen = level(V(en, vss), 0.5 * supply, vwindow);

        // the comparator level is taken here because OpenVAF crashes on a call inside a case branch
        wd = level(V(a, b), 0, vwindow);

        case (op)
            0: out = wa;
            1: out = 1 - wa;
            2: out = wa * wb;
            3: out = wa + wb - wa * wb;
            4: out = wa + wb - 2 * wa * wb;
            5: out = 1 - (wa + wb - 2 * wa * wb);
            default: out = wd;
        endcase

        I(y, vss) <+ (V(y, vss) - supply * wen * out) / rout + ddt(cout * V(y, vss));
    end
endmodule
