// I/Q phase sensor seen from the trim code: phase error through the sensor's RC, then a comparator
`include "disciplines.vams"

module wq_iq_sensor(t0, t1, t2, t3, t4, en, cmp, vdd, vss);
    inout t0, t1, t2, t3, t4, en, cmp, vdd, vss;
    electrical t0, t1, t2, t3, t4, en, cmp, vdd, vss;
    electrical average;

    // the sensed lead of I over Q falls by trim_step_deg a code and passes 90 deg at crossing
    parameter real trim_step_deg = 0.7 from (0:inf);
    parameter real crossing = 15.5;
    parameter real offset_deg = 0;
    parameter real tau = 30e-9 from (0:inf);

    // comparator: high while I leads by more than 90 deg, over a window of vwindow degrees
    parameter real vwindow = 0.01 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real cout = 30e-15 from (0:inf);

    real supply, code, error_deg, on;

    analog function real weight;
        input v, threshold;
        real v, threshold;
        weight = 0.5 * (1 + tanh((v - threshold) / 0.05));
    endfunction

    analog begin
        supply = V(vdd, vss);
        code = weight(V(t0, vss), 0.5 * supply) + 2 * weight(V(t1, vss), 0.5 * supply)
             + 4 * weight(V(t2, vss), 0.5 * supply) + 8 * weight(V(t3, vss), 0.5 * supply)
             + 16 * weight(V(t4, vss), 0.5 * supply);
        error_deg = trim_step_deg * (crossing - code) + offset_deg;
        on = weight(V(en, vss), 0.5 * supply);

        // the averaged error in volts equals degrees
        I(average, vss) <+ 1e-12 * (V(average, vss) - error_deg) / tau + ddt(1e-12 * V(average, vss));
        I(cmp, vss) <+ (V(cmp, vss) - supply * on * 0.5 * (1 + tanh(V(average, vss) / vwindow))) / rout
                       + ddt(cout * V(cmp, vss));
    end
endmodule
