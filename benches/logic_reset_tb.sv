// Reset test of wolquad_ctrl in Icarus, with the divider stopped
`timescale 1ns / 1ps

module logic_reset_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       standby = 1'b0;
    logic       fdiv = 1'b0;
    logic       ref_late;
    logic       win = 1'b0;
    logic       iq_cmp = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [4:0] trim;
    logic [2:0] icode;
    logic       div_rst, pfd_rst, vpre, vpsel, cp_en, vco_en, sense_en, lock, cal_err;

    wolquad_ctrl dut (.*);

    always #6.4 clk = ~clk;

    // the detector's replica, about 0.7 ns behind the reference
    assign #0.7 ref_late = clk;

    integer unknowns = 0;
    logic [28:0] outputs;

    task automatic count_unknowns(input string moment);
        outputs = {reg_rdata, band, trim, icode, div_rst, pfd_rst, vpre, vpsel, cp_en, vco_en,
                   sense_en, lock, cal_err};
        for (int k = 0; k < $bits(outputs); k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                unknowns++;
                $display("unknown output bit %0d %s (reg_addr %0d)", k, moment, reg_addr);
            end
    endtask

    initial begin
        // in reset, every register address
        #1 rst_n = 1'b0;
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #1 count_unknowns("in reset");
        end
        repeat (4) @(posedge clk);

        // released, the divider still stopped
        #2 rst_n = 1'b1;
        repeat (8) @(posedge clk);
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #1 count_unknowns("after reset");
        end
        @(negedge clk);
        count_unknowns("at the falling edge");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
