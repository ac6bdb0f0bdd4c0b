// wolquad calibration, lock and standby controller
//
// The controller runs on the reference clock and brings the loop up in order: it starts the cores,
// races the divider against the replica-delayed reference to find the band, trims the I/Q phase by
// successive approximation, enables the pump and closes the loop with a phase-aligned release. It
// launches div_rst on the falling edge for the detector's flop to retime at the next rising edge.
// It then watches lock, reruns the search when lock is lost or does not come in time, and in
// standby keeps every code while it wakes the loop now and then for a short relock.

`timescale 1ns / 1ps

module wolquad_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       fdiv,
    input  logic       ref_late,
    input  logic       win,
    input  logic       iq_cmp,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic [2:0] icode,
    output logic       div_rst,
    output logic       pfd_rst,
    output logic       vpre,
    output logic       vpsel,
    output logic       cp_en,
    output logic       vco_en,
    output logic       sense_en,
    output logic       lock,
    output logic       cal_err
);

    // sequence lengths in reference cycles
    localparam int START_CYCLES   = 64;
    localparam int RESTART_CYCLES = 64;
    localparam int RACE_SETTLE    = 4;
    localparam int VEND_SETTLE    = 16;
    localparam int RACE_CYCLES    = 64;
    localparam int SYNC_CYCLES    = 3;
    localparam int TRIM_CYCLES    = 16;
    localparam int CP_LEAD        = 64;

    // the trim bit from which the remaining bits and the dither last CP_LEAD cycles
    localparam logic [4:0] TRIM_LEAD_BIT = 5'(1 << (CP_LEAD / TRIM_CYCLES - 2));
    localparam int LOCK_TIMEOUT   = 512;
    localparam int WIN_RUN        = 32;
    localparam int WIN_LOSS       = 4;
    localparam int REFRESH_UNIT   = 32;

    // register addresses
    localparam logic [3:0] ADDR_STATUS      = 4'h0;
    localparam logic [3:0] ADDR_BAND        = 4'h1;
    localparam logic [3:0] ADDR_TRIM        = 4'h2;
    localparam logic [3:0] ADDR_ICODE       = 4'h3;
    localparam logic [3:0] ADDR_FORCE       = 4'h4;
    localparam logic [3:0] ADDR_FORCE_BAND  = 4'h5;
    localparam logic [3:0] ADDR_FORCE_TRIM  = 4'h6;
    localparam logic [3:0] ADDR_FORCE_ICODE = 4'h7;
    localparam logic [3:0] ADDR_REFRESH     = 4'h8;

    typedef enum logic [3:0] {
        S_START      = 4'd0,
        S_RACE       = 4'd1,
        S_TRIM       = 4'd2,
        S_CLOSE      = 4'd3,
        S_TRACK      = 4'd4,
        S_HALT       = 4'd5,
        S_STANDBY    = 4'd6,
        S_WAKE       = 4'd7,
        S_PARK       = 4'd8
    } state_t;

    state_t state;
    logic [12:0] timer;

    // registers
    logic       force_band_en, force_trim_en, force_icode_en;
    logic [3:0] force_band;
    logic [4:0] force_trim;
    logic [2:0] force_icode;
    logic [7:0] refresh_interval;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_band_en    <= 1'b0;
            force_trim_en    <= 1'b0;
            force_icode_en   <= 1'b0;
            force_band       <= 4'd8;
            force_trim       <= 5'd16;
            force_icode      <= 3'd2;
            refresh_interval <= 8'd128;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_FORCE: begin
                    force_band_en  <= reg_wdata[0];
                    force_trim_en  <= reg_wdata[1];
                    force_icode_en <= reg_wdata[2];
                end
                ADDR_FORCE_BAND:  force_band <= reg_wdata[3:0];
                ADDR_FORCE_TRIM:  force_trim <= reg_wdata[4:0];
                ADDR_FORCE_ICODE: force_icode <= reg_wdata[2:0];
                ADDR_REFRESH:     refresh_interval <= reg_wdata;
                default: ;
            endcase
        end
    end

    // codes in use
    logic [3:0] band_code;
    logic [4:0] trim_code;
    logic       calibrated;
    logic       in_standby;

    assign band  = force_band_en ? force_band : band_code;
    assign trim  = force_trim_en ? force_trim : trim_code;
    assign icode = force_icode_en ? force_icode : 3'd2;

    always_comb begin
        case (reg_addr)
            ADDR_STATUS:      reg_rdata = {state, in_standby, calibrated, cal_err, lock};
            ADDR_BAND:        reg_rdata = {4'd0, band};
            ADDR_TRIM:        reg_rdata = {3'd0, trim};
            ADDR_ICODE:       reg_rdata = {5'd0, icode};
            ADDR_FORCE:       reg_rdata = {5'd0, force_icode_en, force_trim_en, force_band_en};
            ADDR_FORCE_BAND:  reg_rdata = {4'd0, force_band};
            ADDR_FORCE_TRIM:  reg_rdata = {3'd0, force_trim};
            ADDR_FORCE_ICODE: reg_rdata = {5'd0, force_icode};
            ADDR_REFRESH:     reg_rdata = refresh_interval;
            default:          reg_rdata = 8'd0;
        endcase
    end

    // Divider domain. count_clear comes from a reference-domain flop and holds these flops in
    // reset between races, so the count starts from the divider's first edge after release.
    logic       count_clear;
    logic       race_end, race_end_fall, ref_done;
    logic       fdiv_clear_n;
    logic [6:0] edge_count;
    logic [6:0] edge_gray;
    logic       div_won;

    assign fdiv_clear_n = rst_n & ~count_clear;

    always_ff @(posedge fdiv or negedge fdiv_clear_n) begin
        if (!fdiv_clear_n) begin
            edge_count <= 7'd0;
            edge_gray  <= 7'd0;
            div_won    <= 1'b0;
        end else begin
            edge_count <= edge_count + 7'd1;
            edge_gray  <= (edge_count + 7'd1) ^ ((edge_count + 7'd1) >> 1);

            // Arbiter: the 64th edge after the first one asks whether the reference got there first.
            // It may go metastable when both arrive together, and won_sync resolves that.
            if (edge_count == 7'd64)
                div_won <= ~ref_done;
        end
    end

    // Race end on ref_late. The first divider edge after release meets a ref_late edge when the
    // oscillator runs at exactly 2.5 GHz, so timing the end from ref_late leaves the dividers'
    // latency out of the threshold. The request crosses on the falling clock edge, which sits
    // half a period from ref_late whatever the replica's delay.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            race_end_fall <= 1'b1;
        else
            race_end_fall <= race_end;
    end

    always_ff @(posedge ref_late or negedge rst_n) begin
        if (!rst_n)
            ref_done <= 1'b1;
        else
            ref_done <= race_end_fall;
    end

    // reference-domain synchronisers
    logic [1:0] standby_sync, win_sync, won_sync;
    logic       iq_sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            standby_sync <= 2'b00;
            win_sync     <= 2'b00;
            won_sync     <= 2'b00;
            iq_sample    <= 1'b0;
        end else begin
            standby_sync <= {standby_sync[0], standby};
            win_sync     <= {win_sync[0], win};
            won_sync     <= {won_sync[0], div_won};
            iq_sample    <= iq_cmp;
        end
    end

    // Count read on the falling edge, half a period away from the locked divider edge. The count
    // is Gray coded, so a sample that catches an edge is off by one and never garbled.
    logic [6:0] gray_meta, gray_sample;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta   <= 7'd0;
            gray_sample <= 7'd0;
        end else begin
            gray_meta   <= edge_gray;
            gray_sample <= gray_meta;
        end
    end

    function automatic logic [6:0] gray_to_binary(input logic [6:0] gray);
        for (int k = 0; k < 7; k++)
            gray_to_binary[k] = ^(gray >> k);
    endfunction

    // lock monitor
    logic       monitor_on;
    logic       monitor_primed;
    logic [5:0] window_timer;
    logic [6:0] window_start;
    logic [5:0] win_high_run;
    logic [2:0] win_low_run;
    logic       locked;
    logic       window_check, window_pass, lock_lost;
    logic [6:0] window_edges;

    assign window_edges = gray_to_binary(gray_sample) - window_start;
    assign window_check = monitor_on && window_timer == 6'd63;
    assign window_pass  = monitor_primed && window_edges == 7'd64;
    assign lock_lost    = locked && ((window_check && monitor_primed && !window_pass)
                                     || win_low_run == 3'(WIN_LOSS));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            monitor_primed <= 1'b0;
            window_timer   <= 6'd0;
            window_start   <= 7'd0;
            win_high_run   <= 6'd0;
            win_low_run    <= 3'd0;
            locked         <= 1'b0;
        end else if (!monitor_on) begin
            monitor_primed <= 1'b0;
            window_timer   <= 6'd62;
            window_start   <= 7'd0;
            win_high_run   <= 6'd0;
            win_low_run    <= 3'd0;
            locked         <= 1'b0;
        end else begin
            window_timer <= window_timer + 6'd1;

            if (win_sync[1]) begin
                if (win_high_run != 6'(WIN_RUN))
                    win_high_run <= win_high_run + 6'd1;
                win_low_run <= 3'd0;
            end else begin
                win_high_run <= 6'd0;
                if (win_low_run != 3'(WIN_LOSS))
                    win_low_run <= win_low_run + 3'd1;
            end

            // The first window only takes its starting count, because the sample pipeline
            // still holds counts from before the release.
            if (window_check) begin
                window_start   <= gray_to_binary(gray_sample);
                monitor_primed <= 1'b1;
            end

            if (lock_lost)
                locked <= 1'b0;
            else if (window_check && window_pass && win_high_run == 6'(WIN_RUN))
                locked <= 1'b1;
        end
    end

    // sequencer
    logic [2:0] race_index;
    logic [3:0] race_bit, band_kept;
    logic [4:0] trim_bit, trim_kept, trim_base;
    logic       trim_dither, dither_reading;
    logic [1:0] timeouts;
    logic       refreshing;
    logic       close_request;
    logic       loop_on;
    logic       divider_hold;
    logic       pump_request;
    logic [6:0] pump_lead;
    logic       standby_now;

    assign standby_now = standby_sync[1];
    assign monitor_on  = state == S_TRACK;
    assign lock        = locked && !refreshing;
    assign pfd_rst     = ~loop_on;

    // band search keeps a cleared bit when the divider won, trim keeps a set bit while I leads
    assign race_bit  = 4'b1000 >> race_index;
    assign band_kept = won_sync[1] ? band_code : band_code | race_bit;
    assign trim_kept = iq_sample ? trim_code : trim_code & ~trim_bit;

    // Falling-edge outputs. div_rst reaches the dividers at the next rising edge, and the
    // detector starts on the falling edge after that release, half a period later, so it sees
    // the first pair of edges and nothing of the release.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div_rst <= 1'b1;
            loop_on <= 1'b0;
            cp_en   <= 1'b0;
        end else begin
            div_rst <= divider_hold;
            loop_on <= close_request;
            cp_en   <= pump_request;
        end
    end

    // cycles since the pump request, saturating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pump_lead <= 7'd0;
        else if (!pump_request)
            pump_lead <= 7'd0;
        else if (pump_lead != 7'd127)
            pump_lead <= pump_lead + 7'd1;
    end

    task automatic begin_race(input logic [2:0] index);
        race_index   <= index;
        timer        <= 13'd0;
        divider_hold <= 1'b1;
        count_clear  <= 1'b1;
        race_end     <= 1'b0;
        vpsel        <= index == 3'd4;
        state        <= S_RACE;
    endtask

    task automatic launch_release;
        divider_hold <= 1'b0;
        count_clear  <= 1'b0;
    endtask

    // The pump must be on CP_LEAD cycles before the detector starts, because its legs pull the
    // dummy node down while the source legs' gates settle, and the dummy buffer takes over
    // 600 ns to return it at its tail current. A launch here gives the release at the next rising
    // edge and the detector half a period later, which is CP_LEAD cycles after cp_en rose once
    // the pump has been requested for CP_LEAD - 2 edges.
    task automatic begin_close;
        timer        <= 13'd0;
        pump_request <= 1'b1;
        if (pump_request && pump_lead >= 7'(CP_LEAD - 2))
            launch_release();
        state <= S_CLOSE;
    endtask

    task automatic begin_calibration;
        timer         <= 13'd0;
        vco_en        <= 1'b1;
        vpre          <= 1'b1;
        vpsel         <= 1'b0;
        divider_hold  <= 1'b1;
        count_clear   <= 1'b1;
        race_end      <= 1'b1;
        sense_en      <= 1'b0;
        close_request <= 1'b0;
        pump_request  <= 1'b0;
        calibrated    <= 1'b0;
        state         <= S_START;
    endtask

    task automatic begin_trim_or_close;
        vpsel <= 1'b0;
        timer <= 13'd0;
        if (!force_trim_en) begin
            trim_code   <= 5'b10000;
            trim_bit    <= 5'b10000;
            trim_dither <= 1'b0;
            sense_en    <= 1'b1;
            state       <= S_TRIM;
        end else begin
            begin_close();
        end
    endtask

    // The pump and detector stop on the falling edge first, and the retimed reset reaches the
    // divider at the next rising edge, so its output forced high never reaches the detector as
    // an early edge that would move C1. The oscillator stops on that same edge.
    task automatic power_down;
        timer         <= 13'd0;
        sense_en      <= 1'b0;
        close_request <= 1'b0;
        pump_request  <= 1'b0;
        divider_hold  <= 1'b1;
        count_clear   <= 1'b1;
        state         <= S_PARK;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_START;
            timer          <= 13'd0;
            band_code      <= 4'b1111;
            trim_code      <= 5'd16;
            trim_base      <= 5'd16;
            race_index     <= 3'd0;
            trim_bit       <= 5'd0;
            trim_dither    <= 1'b0;
            dither_reading <= 1'b0;
            timeouts       <= 2'd0;
            calibrated     <= 1'b0;
            refreshing     <= 1'b0;
            in_standby     <= 1'b0;
            cal_err        <= 1'b0;
            divider_hold   <= 1'b1;
            count_clear    <= 1'b1;
            race_end       <= 1'b1;
            vpre           <= 1'b1;
            vpsel          <= 1'b0;
            vco_en         <= 1'b1;
            sense_en       <= 1'b0;
            close_request  <= 1'b0;
            pump_request   <= 1'b0;
        end else if (standby_now && !refreshing && state != S_STANDBY && state != S_PARK) begin
            power_down();
        end else begin
            timer <= timer + 13'd1;

            case (state)

                // Cores start with vtune preset to vmid. With both codes forced the close comes
                // straight after, so the pump's lead starts here, once the codes are forced.
                S_START: begin
                    if (force_band_en && force_trim_en)
                        pump_request <= 1'b1;
                    if (timer == 13'(START_CYCLES - 1)) begin
                        cal_err <= 1'b0;
                        if (!force_band_en) begin
                            band_code <= 4'b0111;
                            begin_race(3'd0);
                        end else begin
                            begin_trim_or_close();
                        end
                    end
                end

                // Race: settle, launch the release an edge early, let 64 ref_late cycles pass
                // from the first divider edge, then wait out the synchroniser before the verdict
                // is read. The timer starts at the launch, one edge before the release, and the
                // end request takes one more cycle through the falling edge to ref_late.
                S_RACE: begin
                    if (divider_hold && timer == 13'((race_index == 3'd4 ? VEND_SETTLE : RACE_SETTLE) - 2)) begin
                        launch_release();
                        timer <= 13'd0;
                    end else if (!divider_hold && timer == 13'(RACE_CYCLES)) begin
                        race_end <= 1'b1;
                    end else if (!divider_hold && timer == 13'(RACE_CYCLES + SYNC_CYCLES + 1)) begin
                        if (race_index == 3'd3) begin
                            band_code <= band_kept;
                            begin_race(3'd4);
                        end else if (race_index != 3'd4) begin
                            band_code <= band_kept & ~(race_bit >> 1);
                            begin_race(race_index + 3'd1);
                        end else if (won_sync[1] && band_code == 4'd0) begin
                            // band 0 still runs above 2.5 GHz at the bottom of its range
                            divider_hold <= 1'b1;
                            count_clear  <= 1'b1;
                            vpsel        <= 1'b0;
                            cal_err      <= 1'b1;
                            state        <= S_HALT;
                        end else begin
                            // the band that cannot reach down to 2.5 GHz gives way to the next one
                            if (won_sync[1])
                                band_code <= band_code - 4'd1;
                            divider_hold <= 1'b1;
                            count_clear  <= 1'b1;
                            begin_trim_or_close();
                        end
                    end
                end

                // I/Q trim, one bit per 16 cycles, then a dither between the two final codes
                S_TRIM: begin
                    if (!trim_dither) begin
                        if (trim_bit == TRIM_LEAD_BIT && timer == 13'd0)
                            pump_request <= 1'b1;
                        if (timer == 13'(TRIM_CYCLES - 1)) begin
                            timer <= 13'd0;
                            if (trim_bit != 5'b00001) begin
                                trim_code <= trim_kept | (trim_bit >> 1);
                                trim_bit  <= trim_bit >> 1;
                            end else if (trim_kept == 5'd31) begin
                                trim_code <= trim_kept;
                                sense_en  <= 1'b0;
                                begin_close();
                            end else begin
                                trim_code   <= trim_kept;
                                trim_base   <= trim_kept;
                                trim_dither <= 1'b1;
                            end
                        end
                    end else begin
                        // The code alternates every cycle and the sensor's filter averages the
                        // two. One reading after each code cancels the filter's ripple.
                        trim_code <= trim_code == trim_base ? trim_base + 5'd1 : trim_base;
                        if (timer == 13'(TRIM_CYCLES - 2))
                            dither_reading <= iq_sample;
                        if (timer == 13'(TRIM_CYCLES - 1)) begin
                            trim_code <= trim_base + {4'd0, dither_reading & iq_sample};
                            sense_en  <= 1'b0;
                            begin_close();
                        end
                    end
                end

                // Close: the launch waits for the pump's lead, then the release comes on the next
                // rising edge with the preset let go, and the detector on the falling edge after.
                S_CLOSE: begin
                    if (divider_hold) begin
                        if (pump_lead >= 7'(CP_LEAD - 2))
                            launch_release();
                    end else begin
                        vpre          <= 1'b0;
                        vpsel         <= 1'b0;
                        close_request <= 1'b1;
                        timer         <= 13'd0;
                        state         <= S_TRACK;
                    end
                end

                // acquire and hold lock
                S_TRACK: begin
                    if (lock_lost) begin
                        begin_calibration();
                    end else if (locked) begin
                        timer    <= 13'd0;
                        timeouts <= 2'd0;
                        calibrated <= 1'b1;
                        if (refreshing && standby_now)
                            power_down();
                        else if (refreshing)
                            refreshing <= 1'b0;
                    end else if (timer == 13'(LOCK_TIMEOUT - 1)) begin
                        if (refreshing) begin
                            // relock failed in standby: the codes stay, the exit recalibrates
                            power_down();
                            calibrated <= 1'b0;
                        end else if (timeouts == 2'd0) begin
                            timeouts <= 2'd1;
                            begin_calibration();
                        end else begin
                            cal_err <= 1'b1;
                            state   <= S_HALT;
                        end
                    end
                end

                // codes held after a calibration error
                S_HALT: begin
                    timer <= timer;
                end

                S_PARK: begin
                    vco_en      <= 1'b0;
                    vpre        <= 1'b0;
                    vpsel       <= 1'b0;
                    race_end    <= 1'b1;
                    refreshing  <= 1'b0;
                    in_standby  <= 1'b1;
                    timer       <= 13'd0;
                    state       <= S_STANDBY;
                end

                // powered down, with a timed wake for a refresh relock
                S_STANDBY: begin
                    if (!standby_now) begin
                        in_standby <= 1'b0;
                        if (calibrated && !cal_err) begin
                            vco_en <= 1'b1;
                            timer  <= 13'd0;
                            state  <= S_WAKE;
                        end else begin
                            begin_calibration();
                        end
                    end else if (refresh_interval != 8'd0 && calibrated && !cal_err
                                 && timer == 13'(refresh_interval * REFRESH_UNIT - 1)) begin
                        vco_en     <= 1'b1;
                        refreshing <= 1'b1;
                        timer      <= 13'd0;
                        state      <= S_WAKE;
                    end
                end

                // cores restart with the pump's lead, then the loop closes from the vtune that C1 held
                S_WAKE: begin
                    if (timer == 13'(RESTART_CYCLES - CP_LEAD))
                        pump_request <= 1'b1;
                    if (timer == 13'(RESTART_CYCLES - 1))
                        begin_close();
                end

                default: state <= S_START;
            endcase
        end
    end

endmodule
