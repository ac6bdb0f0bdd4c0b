// Trim search of wolquad_ctrl with the comparator read from a table of decisions per code
`timescale 1ns / 1ps

module trim_search_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       standby = 1'b0;
    logic       fdiv = 1'b0;
    logic       ref_late;
    logic       win = 1'b0;
    logic       iq_cmp;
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
    assign #0.7 ref_late = clk;

    // one case a line: the dither table, then the search table, one bit a code
    logic [63:0] cases [0:4095];
    logic [31:0] search_table, dither_table;
    assign iq_cmp = dut.trim_dither ? dither_table[trim] : search_table[trim];

    integer count, cycles;

    initial begin
        if (!$value$plusargs("cases=%d", count)) begin
            $display("error: no +cases=N");
            $finish;
        end
        $readmemh("trim_cases.hex", cases);
        for (int k = 0; k < count; k++) begin
            {dither_table, search_table} = cases[k];
            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #1 rst_n = 1'b1;

            // band forced, so the trim starts after the cores' start
            @(negedge clk);
            reg_addr = 4'h4;
            reg_wdata = 8'b001;
            reg_we = 1'b1;
            @(negedge clk);
            reg_we = 1'b0;

            cycles = 0;
            while (!sense_en && cycles < 1000) begin
                @(posedge clk);
                cycles++;
            end
            while (sense_en && cycles < 1000) begin
                @(posedge clk);
                cycles++;
            end
            #1;
            if (cycles >= 1000)
                $display("case %0d timeout", k);
            else
                $display("case %0d trim %0d", k, trim);
        end
        $finish;
    end
endmodule
