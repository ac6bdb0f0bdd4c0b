// Switch with a smooth on-resistance, closed while ctrl is high
`include "disciplines.vams"

module wq_switch(a, b, ctrl, vdd, vss);
    inout a, b, ctrl, vdd, vss;
    electrical a, b, ctrl, vdd, vss;

    parameter real ron = 100 from (0:inf);
    parameter real roff = 1e12 from (0:inf);
    parameter real vslope = 0.05 from (0:inf);

    real on;

    analog begin
        on = 0.5 * (1 + tanh((V(ctrl, vss) - 0.5 * V(vdd, vss)) / vslope));
        I(a, b) <+ V(a, b) * (on / ron + (1 - on) / roff);
    end
endmodule
