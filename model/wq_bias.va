// Bias outputs as mirror gate and preset voltages through an output resistance
`include "disciplines.vams"

module wq_bias(en, nb, pb, ipump, vcas, vb0, vb1, vb2, vmid, vend, vdd, vss);
    inout en, nb, pb, ipump, vcas, vb0, vb1, vb2, vmid, vend, vdd, vss;
    electrical en, nb, pb, ipump, vcas, vb0, vb1, vb2, vmid, vend, vdd, vss;

    // gate voltages of the 20 uA unit devices
    parameter real v_nb = 0.65;
    parameter real v_pb_drop = 0.75;
    parameter real v_ipump = 0.65;

    // preset and varactor voltages, given at vnominal and scaled with the supply
    parameter real vnominal = 1.8 from (0:inf);
    parameter real v_vcas = 1.50;
    parameter real v_vb0 = 0.85;
    parameter real v_vb1 = 1.15;
    parameter real v_vb2 = 1.45;
    parameter real v_vmid = 0.85;
    parameter real v_vend = 0.45;
    parameter real rout = 200 from (0:inf);

    real supply, on, scale;

    analog begin
        supply = V(vdd, vss);
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / 0.05));
        scale = on * supply / vnominal;

        I(nb, vss) <+ (V(nb, vss) - on * v_nb) / rout;
        I(pb, vss) <+ (V(pb, vss) - (supply - on * v_pb_drop)) / rout;
        I(ipump, vss) <+ (V(ipump, vss) - on * v_ipump) / rout;
        I(vcas, vss) <+ (V(vcas, vss) - scale * v_vcas) / rout;
        I(vb0, vss) <+ (V(vb0, vss) - scale * v_vb0) / rout;
        I(vb1, vss) <+ (V(vb1, vss) - scale * v_vb1) / rout;
        I(vb2, vss) <+ (V(vb2, vss) - scale * v_vb2) / rout;
        I(vmid, vss) <+ (V(vmid, vss) - scale * v_vmid) / rout;
        I(vend, vss) <+ (V(vend, vss) - scale * v_vend) / rout;
    end
endmodule
