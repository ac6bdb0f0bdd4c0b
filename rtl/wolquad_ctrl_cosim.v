// wolquad_ctrl behind one input and one output vector, for ngspice d_cosim
`timescale 1ns / 1ps

module wolquad_ctrl_cosim (
    input  wire [19:0] din,
    output wire [28:0] dout
);
    wolquad_ctrl ctrl (
        .clk       (din[19]),
        .rst_n     (din[18]),
        .standby   (din[17]),
        .fdiv      (din[16]),
        .ref_late  (din[15]),
        .win       (din[14]),
        .iq_cmp    (din[13]),
        .reg_addr  (din[12:9]),
        .reg_wdata (din[8:1]),
        .reg_we    (din[0]),
        .reg_rdata (dout[28:21]),
        .band      (dout[20:17]),
        .trim      (dout[16:12]),
        .icode     (dout[11:9]),
        .div_rst   (dout[8]),
        .pfd_rst   (dout[7]),
        .vpre      (dout[6]),
        .vpsel     (dout[5]),
        .cp_en     (dout[4]),
        .vco_en    (dout[3]),
        .sense_en  (dout[2]),
        .lock      (dout[1]),
        .cal_err   (dout[0])
    );
endmodule
