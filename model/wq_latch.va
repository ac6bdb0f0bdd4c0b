// Level-sensitive latch with asynchronous reset, continuous in time
`include "disciplines.vams"

module wq_latch(d, clkp, clkn, rst, q, qb, vdd, vss);
    inout d, clkp, clkn, rst, q, qb, vdd, vss;
    electrical d, clkp, clkn, rst, q, qb, vdd, vss;

    parameter integer transparent_high = 1 from [0:1];
    parameter integer differential = 0 from [0:1];
    parameter integer reset_value = 0 from [0:1];
    parameter real gain = 4.0 from (2:inf);
    parameter real vwindow = 0.3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real cout = 10e-15 from (0:inf);

    real supply, clock, open, clear, x, target;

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

        // clock and reset weights
        if (differential)
            clock = V(clkp, clkn);
        else
            clock = V(clkp, vss) - 0.5 * supply;
        open = level(clock, 0, vwindow);
        if (!transparent_high)
            open = 1 - open;
        clear = level(V(rst, vss), 0.5 * supply, vwindow);

        // track d while open, regenerate from q while closed
        x = (open * V(d, vss) + (1 - open) * V(q, vss)) / supply;
        target = 0.5 * (1 + tanh(gain * (x - 0.5)));
        target = (1 - clear) * target + clear * reset_value;

        I(q, vss) <+ (V(q, vss) - supply * target) / rout + ddt(cout * V(q, vss));
        I(qb, vss) <+ (V(qb, vss) - supply * (1 - target)) / rout + ddt(cout * V(qb, vss));
    end
endmodule
