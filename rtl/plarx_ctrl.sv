module plarx_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       spi_sclk,
    input  logic       spi_csn,
    input  logic       spi_mosi,
    output logic       spi_miso,
    input  logic       standby,
    output logic [4:0] band,
    output logic [4:0] trim,
    output logic [2:0] s,
    output logic       en_bias,
    output logic       en_ring,
    output logic       en_cp,
    output logic       pfd_rst,
    output logic       div_rst_n,
    output logic       vset_en,
    output logic [2:0] vset,
    output logic       lock,
    output logic       lol,
    output logic       err,
    output logic       band_byp     // DR-21: 1 closes ring_bias's switch across the band low-pass's resistor
);

    // counter width: a 1024-cycle window at twice the reference still fits
    localparam int CW = 14;

    localparam logic [CW-1:0] W_SEARCH = CW'(64);     // DR-1: compared with W, never N x W
    localparam logic [CW-1:0] W_GAIN = CW'(1024);     // DR-3, DR-10: gain and guard windows
    localparam logic [10:0] T_BIAS = 11'd50;          // bias settle, 1 us
    localparam logic [10:0] T_BAND = 11'd16;          // after a band change at a held level
    localparam logic [10:0] T_LEVEL = 11'd100;        // 2.0 us after a forced level: 5 R2 C2
    localparam logic [8:0] HOLD_FULL = 9'd256;        // DR-9: after power-up and after a search
    localparam logic [13:0] TRIM_2NUM = 14'd5402;     // 2 x 2701: trim = round(2701 / dc)

    localparam logic [2:0] SEL_GUARD_LO = 3'd0;
    localparam logic [2:0] SEL_GAIN_LO = 3'd1;
    localparam logic [2:0] SEL_MID = 3'd2;
    localparam logic [2:0] SEL_GAIN_HI = 3'd3;
    localparam logic [2:0] SEL_GUARD_HI = 3'd4;

    typedef enum logic [3:0] {
        ST_BIAS    = 4'd0,
        ST_SEARCH  = 4'd1,
        ST_NEAR    = 4'd2,
        ST_GUARD   = 4'd3,
        ST_GAIN    = 4'd4,
        ST_TRIM    = 4'd5,
        ST_MID     = 4'd6,
        ST_ACQUIRE = 4'd7,
        ST_LOCKED  = 4'd8,
        ST_STANDBY = 4'd9,
        ST_WAKE    = 4'd10,
        ST_ERR     = 4'd11
    } state_t;

    function automatic logic [CW-1:0] gray_to_bin(input logic [CW-1:0] g);
        logic [CW-1:0] b;
        b[CW-1] = g[CW-1];
        for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    function automatic logic [CW:0] distance(input logic [CW-1:0] count, input logic [CW-1:0] target);
        return (count >= target) ? {1'b0, count - target} : {1'b0, target - count};
    endfunction

    // reset synchronisers: assertion at once, release after two edges of the domain's clock.
    // rst_n reaches these four flops only (flow/constraint.sdc checks it)
    logic [1:0] rst_ref_q, rst_fb_q;
    logic rst_ref_n, rst_fb_n;
    assign rst_ref_n = rst_ref_q[1];
    assign rst_fb_n = rst_fb_q[1];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rst_ref_q <= '0;
        else rst_ref_q <= {rst_ref_q[0], 1'b1};
    end

    // fb_clk stands still until bias settle releases the divider, so this one releases on fb's first
    // two edges; only the Gray counter waits on it, and a window count is a difference of readings
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) rst_fb_q <= '0;
        else rst_fb_q <= {rst_fb_q[0], 1'b1};
    end

    // fb cycle count, Gray coded in the fb domain
    logic [CW-1:0] fb_bin, fb_gray;
    logic [CW-1:0] fb_next;
    assign fb_next = fb_bin + 1'b1;

    always_ff @(posedge fb_clk or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            fb_bin <= '0;
            fb_gray <= '0;
        end else begin
            fb_bin <= fb_next;
            fb_gray <= fb_next ^ (fb_next >> 1);
        end
    end

    // sampled on the falling edge, half a period from a locked fb edge (review case 5)
    logic [CW-1:0] gray_fall, gray_sync1, gray_sync2;

    // falling-edge flops on rst_ref_n: it releases just after a rising edge, half a period of recovery
    // and removal to the falling edge (timed by the flow), and their inputs still hold the reset values
    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) gray_fall <= '0;
        else gray_fall <= fb_gray;
    end

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_sync1 <= '0;
            gray_sync2 <= '0;
        end else begin
            gray_sync1 <= gray_fall;
            gray_sync2 <= gray_sync1;
        end
    end

    logic [CW-1:0] fb_count, ref_count, slip;
    assign fb_count = gray_to_bin(gray_sync2);
    assign slip = ref_count - fb_count;

    // running ref-minus-fb count, never reset (DR-9)
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) ref_count <= '0;
        else ref_count <= ref_count + 1'b1;
    end

    // input synchronisers
    logic [1:0] standby_sync;
    logic [2:0] sclk_sync;
    logic [1:0] csn_sync, mosi_sync;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            standby_sync <= '0;
            sclk_sync <= '0;
            csn_sync <= '1;
            mosi_sync <= '0;
        end else begin
            standby_sync <= {standby_sync[0], standby};
            sclk_sync <= {sclk_sync[1:0], spi_sclk};
            csn_sync <= {csn_sync[0], spi_csn};
            mosi_sync <= {mosi_sync[0], spi_mosi};
        end
    end

    logic standby_req, sclk_rise, csn_low, mosi_bit;
    assign standby_req = standby_sync[1];
    assign sclk_rise = sclk_sync[1] & ~sclk_sync[2];
    assign csn_low = ~csn_sync[1];
    assign mosi_bit = mosi_sync[1];

    // spi registers
    logic [2:0] reg_s;
    logic reg_relock, n_refused;
    logic [7:0] reg_wake_wait, reg_wake_hold;
    logic [10:0] gain_dc;
    state_t state;

    logic [4:0] spi_bits;
    logic [13:0] spi_in;
    logic [7:0] spi_out;
    logic write_n;

    logic [6:0] read_addr;
    logic [7:0] read_data, gain_low, gain_high;
    assign gain_low = gain_dc[7:0];
    assign gain_high = {5'd0, gain_dc[10:8]};
    assign read_addr = {spi_in[5:0], mosi_bit};

    always_comb begin
        case (read_addr)
            7'h00: read_data = {5'd0, reg_s};
            7'h01: read_data = {7'd0, reg_relock};
            7'h02: read_data = reg_wake_wait;
            7'h03: read_data = reg_wake_hold;
            7'h04: read_data = {state, n_refused, err, lol, lock};
            7'h05: read_data = {3'd0, band};
            7'h06: read_data = {3'd0, trim};
            7'h07: read_data = gain_low;
            7'h08: read_data = gain_high;
            default: read_data = 8'd0;
        endcase
    end

    logic [6:0] spi_addr;
    logic [7:0] spi_data;
    assign spi_addr = spi_in[13:7];
    assign spi_data = {spi_in[6:0], mosi_bit};

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            spi_bits <= '0;
            spi_in <= '0;
            spi_out <= '0;
            write_n <= 1'b1;
            reg_s <= 3'd2;
            reg_relock <= 1'b1;
            reg_wake_wait <= 8'd2;
            reg_wake_hold <= 8'd64;
            n_refused <= 1'b0;
        end else if (!csn_low) begin
            spi_bits <= '0;
            spi_out <= '0;
            write_n <= 1'b1;
        end else if (sclk_rise) begin
            spi_in <= {spi_in[12:0], mosi_bit};
            spi_bits <= spi_bits + 1'b1;
            if (spi_bits == 5'd0) write_n <= ~mosi_bit;
            // address complete: the data byte goes out from the next bit on
            if (spi_bits == 5'd7) spi_out <= read_data;
            else spi_out <= {spi_out[6:0], 1'b0};
            // a refused N sets STATUS bit 3 until a whole read of STATUS
            if (spi_bits == 5'd15 && write_n && spi_addr == 7'h04) n_refused <= 1'b0;
            if (spi_bits == 5'd15 && !write_n) begin
                case (spi_addr)
                    7'h00: if (spi_data <= 8'd4) reg_s <= spi_data[2:0];
                           else n_refused <= 1'b1;
                    7'h01: reg_relock <= spi_data[0];
                    7'h02: reg_wake_wait <= spi_data;
                    7'h03: reg_wake_hold <= spi_data;
                    default: ;
                endcase
            end
        end
    end

    logic n_written;
    assign n_written = csn_low && sclk_rise && spi_bits == 5'd15 && !write_n &&
                       spi_addr == 7'h00 && spi_data <= 8'd4;
    assign spi_miso = spi_out[7];
    assign s = reg_s;

    // count windows
    logic meas_start, meas_done, meas_busy, meas_counting;
    logic [10:0] meas_settle, timer;
    logic [CW-1:0] meas_window, fb_start, meas_count;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            meas_busy <= 1'b0;
            meas_counting <= 1'b0;
            meas_done <= 1'b0;
            timer <= '0;
            fb_start <= '0;
            meas_count <= '0;
        end else begin
            meas_done <= 1'b0;
            if (meas_start) begin
                meas_busy <= 1'b1;
                meas_counting <= 1'b0;
                timer <= meas_settle;
            end else if (meas_busy && !meas_counting) begin
                if (timer == 11'd0) begin
                    meas_counting <= 1'b1;
                    fb_start <= fb_count;
                    timer <= 11'(meas_window - 1'b1);
                end else begin
                    timer <= timer - 1'b1;
                end
            end else if (meas_busy) begin
                if (timer == 11'd0) begin
                    meas_busy <= 1'b0;
                    meas_done <= 1'b1;
                    meas_count <= fb_count - fb_start;
                end else begin
                    timer <= timer - 1'b1;
                end
            end
        end
    end

    // sequencer
    logic [10:0] wait_count;
    logic [4:0] search_bit;
    logic neighbour_tried, second_count, woken;
    logic [CW-1:0] count_a, guard_lo;
    logic [8:0] hold;
    logic [CW-1:0] slip_last, slip_lock;
    logic [13:0] trim_acc;
    logic [4:0] trim_q;
    logic pfd_rst_req;
    logic [CW-1:0] slip_move;
    assign slip_move = slip - slip_lock;

    logic lost;
    assign lost = !(slip_move == '0 || slip_move == CW'(1) || slip_move == '1);

    // DR-1: still slow while fb counts fewer than W in W reference cycles
    logic band_slow;
    assign band_slow = meas_count < W_SEARCH;

    logic [8:0] hold_target;
    assign hold_target = woken ? {1'b0, reg_wake_hold} : HOLD_FULL;

    logic [13:0] dc_wide, dc_twice;
    assign dc_wide = {3'd0, gain_dc};
    assign dc_twice = {2'd0, gain_dc, 1'b0};

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state <= ST_BIAS;
            wait_count <= T_BIAS;
            band <= 5'd16;
            trim <= 5'd16;
            en_bias <= 1'b1;
            en_ring <= 1'b1;
            en_cp <= 1'b1;
            pfd_rst_req <= 1'b1;
            div_rst_n <= 1'b0;
            vset_en <= 1'b1;
            vset <= SEL_MID;
            lock <= 1'b0;
            lol <= 1'b0;
            err <= 1'b0;
            band_byp <= 1'b1;
            meas_start <= 1'b0;
            meas_settle <= '0;
            meas_window <= W_SEARCH;
            search_bit <= 5'b10000;
            second_count <= 1'b0;
            neighbour_tried <= 1'b0;
            woken <= 1'b0;
            count_a <= '0;
            guard_lo <= '0;
            gain_dc <= '0;
            hold <= '0;
            slip_last <= '0;
            slip_lock <= '0;
            trim_acc <= '0;
            trim_q <= '0;
        end else begin
            meas_start <= 1'b0;

            if (n_written && state != ST_BIAS) begin
                // new divide ratio: search again from the mid level
                state <= ST_SEARCH;
                band <= 5'b10000;
                search_bit <= 5'b10000;
                lock <= 1'b0;
                err <= 1'b0;
                en_ring <= 1'b1;
                en_cp <= 1'b1;
                pfd_rst_req <= 1'b1;
                div_rst_n <= 1'b1;
                vset_en <= 1'b1;
                vset <= SEL_MID;
                band_byp <= 1'b1;
                meas_settle <= T_LEVEL;
                meas_window <= W_SEARCH;
                meas_start <= 1'b1;
            end else begin
                case (state)
                    ST_BIAS: begin
                        if (wait_count == 11'd0) begin
                            state <= ST_SEARCH;
                            div_rst_n <= 1'b1;
                            band <= 5'b10000;
                            search_bit <= 5'b10000;
                            meas_settle <= T_BAND;
                            meas_window <= W_SEARCH;
                            meas_start <= 1'b1;
                        end else begin
                            wait_count <= wait_count - 1'b1;
                        end
                    end

                    // binary over band, MSB first: keep a bit while the band is still slow (DR-1)
                    ST_SEARCH: if (meas_done) begin
                        if (search_bit == 5'b00001) begin
                            state <= ST_NEAR;
                            second_count <= 1'b0;
                            band <= band_slow ? band : (band & ~search_bit);
                        end else begin
                            band <= (band_slow ? band : (band & ~search_bit)) | (search_bit >> 1);
                            search_bit <= search_bit >> 1;
                        end
                        meas_settle <= T_BAND;
                        meas_start <= 1'b1;
                    end

                    // the highest slow band or the next one up, whichever counts nearer to W
                    ST_NEAR: if (meas_done) begin
                        if (!second_count && band != 5'd31) begin
                            count_a <= meas_count;
                            second_count <= 1'b1;
                            band <= band + 1'b1;
                            meas_settle <= T_BAND;
                            meas_start <= 1'b1;
                        end else begin
                            if (second_count && distance(meas_count, W_SEARCH) >= distance(count_a, W_SEARCH))
                                band <= band - 1'b1;
                            state <= ST_GUARD;
                            second_count <= 1'b0;
                            neighbour_tried <= 1'b0;
                            vset <= SEL_GUARD_LO;
                            meas_settle <= T_LEVEL;
                            meas_window <= W_GAIN;
                            meas_start <= 1'b1;
                        end
                    end

                    // in band when the target lies between the guard levels' counts (DR-10, DR-12)
                    ST_GUARD: if (meas_done) begin
                        if (!second_count) begin
                            guard_lo <= meas_count;
                            second_count <= 1'b1;
                            vset <= SEL_GUARD_HI;
                            meas_start <= 1'b1;
                        end else if (guard_lo <= W_GAIN && meas_count >= W_GAIN) begin
                            state <= ST_GAIN;
                            second_count <= 1'b0;
                            vset <= SEL_GAIN_LO;
                            meas_start <= 1'b1;
                        end else if (!neighbour_tried && meas_count < W_GAIN && band != 5'd31) begin
                            band <= band + 1'b1;
                            neighbour_tried <= 1'b1;
                            second_count <= 1'b0;
                            vset <= SEL_GUARD_LO;
                            meas_start <= 1'b1;
                        end else if (!neighbour_tried && guard_lo > W_GAIN && band != 5'd0) begin
                            band <= band - 1'b1;
                            neighbour_tried <= 1'b1;
                            second_count <= 1'b0;
                            vset <= SEL_GUARD_LO;
                            meas_start <= 1'b1;
                        end else begin
                            state <= ST_ERR;
                            err <= 1'b1;
                            en_cp <= 1'b0;
                            div_rst_n <= 1'b0;
                            vset <= SEL_MID;
                            band_byp <= 1'b1;
                        end
                    end

                    // DR-3: K from the counts at 0.55 and 1.15 V
                    ST_GAIN: if (meas_done) begin
                        if (!second_count) begin
                            count_a <= meas_count;
                            second_count <= 1'b1;
                            vset <= SEL_GAIN_HI;
                            meas_start <= 1'b1;
                        end else if (meas_count > count_a) begin
                            state <= ST_TRIM;
                            gain_dc <= 11'(meas_count - count_a);
                            trim_q <= '0;
                            trim_acc <= '0;
                            vset <= SEL_MID;
                            div_rst_n <= 1'b0;
                        end else begin
                            state <= ST_ERR;
                            err <= 1'b1;
                            en_cp <= 1'b0;
                            div_rst_n <= 1'b0;
                            vset <= SEL_MID;
                            band_byp <= 1'b1;
                        end
                    end

                    // trim = clip(round(2701 / dc), 1, 31) by repeated addition
                    ST_TRIM: begin
                        if (trim_q != 5'd31 && trim_acc + dc_twice <= TRIM_2NUM + dc_wide) begin
                            trim_q <= trim_q + 1'b1;
                            trim_acc <= trim_acc + dc_twice;
                        end else begin
                            trim <= (trim_q == 5'd0) ? 5'd1 : trim_q;
                            state <= ST_MID;
                            wait_count <= T_LEVEL;
                        end
                    end

                    // back at mid with the divider held, then DR-8's release
                    ST_MID: begin
                        if (wait_count == 11'd0) begin
                            state <= ST_ACQUIRE;
                            woken <= 1'b0;
                            div_rst_n <= 1'b1;
                            pfd_rst_req <= 1'b0;
                            vset_en <= 1'b0;
                            band_byp <= 1'b0;     // vctrl let go: the band filter in from here
                            hold <= '0;
                            slip_last <= slip;
                        end else begin
                            wait_count <= wait_count - 1'b1;
                        end
                    end

                    // lock when the slip count holds for the hold time (DR-9, review case 4)
                    ST_ACQUIRE: begin
                        slip_last <= slip;
                        if (slip != slip_last) begin
                            hold <= '0;
                        end else if (hold + 1'b1 >= hold_target) begin
                            state <= ST_LOCKED;
                            lock <= 1'b1;
                            lol <= 1'b0;
                            band_byp <= 1'b0;     // ends the wake's bypass (already 0 after a search)
                            slip_lock <= slip;
                        end else begin
                            hold <= hold + 1'b1;
                        end
                    end

                    ST_LOCKED: begin
                        if (lost) begin
                            lock <= 1'b0;
                            lol <= 1'b1;
                            hold <= '0;
                            slip_last <= slip;
                            woken <= 1'b0;
                            if (reg_relock) begin
                                state <= ST_SEARCH;
                                band <= 5'b10000;
                                search_bit <= 5'b10000;
                                pfd_rst_req <= 1'b1;
                                vset_en <= 1'b1;
                                vset <= SEL_MID;
                                band_byp <= 1'b1;
                                meas_settle <= T_LEVEL;
                                meas_window <= W_SEARCH;
                                meas_start <= 1'b1;
                            end else begin
                                state <= ST_ACQUIRE;
                            end
                        end else if (standby_req) begin
                            // DR-16: pump enabled into its dump, ring and divider off, codes kept
                            state <= ST_STANDBY;
                            lock <= 1'b0;
                            en_ring <= 1'b0;
                            div_rst_n <= 1'b0;
                            pfd_rst_req <= 1'b1;
                            // DR-21: bypassed from standby entry until lock is reported after the wake
                            band_byp <= 1'b1;
                        end
                    end

                    ST_STANDBY: begin
                        if (!standby_req) begin
                            state <= ST_WAKE;
                            en_ring <= 1'b1;
                            wait_count <= {3'd0, reg_wake_wait};
                        end
                    end

                    // the wake wait covers the ring's measured turn-on (review case 2)
                    ST_WAKE: begin
                        if (wait_count <= 11'd1) begin
                            state <= ST_ACQUIRE;
                            woken <= 1'b1;
                            div_rst_n <= 1'b1;
                            pfd_rst_req <= 1'b0;
                            hold <= '0;
                            slip_last <= slip;
                        end else begin
                            wait_count <= wait_count - 1'b1;
                        end
                    end

                    ST_ERR: ;

                    default: state <= ST_ERR;
                endcase
            end
        end
    end

    // DR-8: pfd_rst falls on the falling edge after the divider's release
    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) pfd_rst <= 1'b1;
        else pfd_rst <= pfd_rst_req;
    end

endmodule
