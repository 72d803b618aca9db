`timescale 1ns/1ps

module beat_counter (
    input  logic       clk,
    input  logic       en,
    input  logic       stress,
    input  logic       q,
    output logic [7:0] count,
    output logic       valid
);

    // reset release synchroniser
    logic       rst_n;
    logic [1:0] release_sync;
    logic       sync_rst_n;

    assign rst_n = en & ~stress;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign sync_rst_n = release_sync[1];

    // start-up flags
    // armed starts the period count, which with the reset state of quiet
    // places the release reference for both counts at the internal release
    // edge.
    logic live;
    logic armed;

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            live  <= 1'b0;
            armed <= 1'b0;
        end else begin
            live  <= 1'b1;
            armed <= live;
        end
    end

    // synchroniser and edge detect
    // q_sync leaves reset at 0, so q high at release gives a rising edge at
    // once. It lies inside the hold-off and is never taken.
    logic q_sync;
    logic q_prev;
    logic toggle;
    logic rise;

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            q_sync <= 1'b0;
            q_prev <= 1'b0;
            toggle <= 1'b0;
            rise   <= 1'b0;
        end else begin
            q_sync <= q;
            q_prev <= q_sync;
            toggle <= q_sync ^ q_prev;
            rise   <= q_sync & ~q_prev;
        end
    end

    // hold-off
    // quiet counts in a 9-bit johnson code, so a step is a shift and 15
    // decodes from two bits. An edge of q loads 1, and reset leaves the state
    // one step below 0. settled stands for 16 and holds until the next edge,
    // while quiet runs on unseen.
    (* fsm_encoding = "none" *) logic [8:0] quiet;
    logic settled;
    logic taken_next;
    logic taken;

    assign taken_next = rise & settled;

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            quiet   <= 9'b0_0000_0000;
            settled <= 1'b0;
            taken   <= 1'b0;
        end else begin
            if (toggle) quiet <= 9'b0_0000_0011;
            else        quiet <= {quiet[7:0], ~quiet[8]};
            settled <= ~toggle & (settled | (quiet[7] & ~quiet[6]));
            taken   <= taken_next;
        end
    end

    // period count
    // Every flag below is registered from the value that periods takes at the
    // next edge, to keep two gates between flip-flops. carry[i] is set while
    // periods[i-1:0] is all ones, low_13 and low_14 while the low nibble reads
    // 13 and 14, near_full at 254 and full at 255. load restarts the count at
    // 1 after a taken edge or at 255. A restart at 255 leaves periods[0] set,
    // so only a taken edge has to clear the flags.
    logic [7:0] periods;
    logic [7:2] carry;
    logic       low_13;
    logic       low_14;
    logic       near_full;
    logic       full;
    logic       load;

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            periods   <= 8'd0;
            carry     <= 6'd0;
            low_13    <= 1'b0;
            low_14    <= 1'b0;
            near_full <= 1'b0;
            full      <= 1'b0;
            load      <= 1'b0;
        end else begin
            periods[0] <= load | (periods[0] ^ armed);
            periods[1] <= ~load & (periods[1] ^ periods[0]);
            for (int i = 2; i < 8; i++)
                periods[i] <= ~load & (periods[i] ^ carry[i]);

            carry[2]  <= ~taken & (periods[1:0] == 2'b10);
            carry[3]  <= ~taken & (periods[2:0] == 3'b110);
            carry[4]  <= ~taken & low_14;
            carry[5]  <= ~taken & low_14 & periods[4];
            carry[6]  <= ~taken & low_14 & (&periods[5:4]);
            carry[7]  <= ~taken & low_14 & (&periods[6:4]);
            low_13    <= ~taken & (periods[3:0] == 4'd12);
            low_14    <= ~taken & (periods[3:0] == 4'd13);
            near_full <= ~taken & low_13 & (&periods[7:4]);
            full      <= ~taken & near_full;
            load      <= taken_next | (~taken & near_full);
        end
    end

    // first-beat flag and report selects
    // a saturated report clears started, so the next taken edge only starts
    // a count and no short count follows a 255. capture (a taken edge after
    // the first) and saturate (255 without a taken edge) are registered from
    // the next values of taken, started and full.
    logic started;
    logic started_next;
    logic capture;
    logic saturate;

    assign started_next = taken | (~full & started);

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            started  <= 1'b0;
            capture  <= 1'b0;
            saturate <= 1'b0;
        end else begin
            started  <= started_next;
            capture  <= taken_next & started_next;
            saturate <= ~taken_next & ~taken & near_full;
        end
    end

    // outputs
    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) valid <= 1'b0;
        else             valid <= capture | saturate;
    end

    // count is cleared only in power-down and holds through stress. Its reset
    // is released straight from en, which is safe because capture and
    // saturate stay low for many cycles after en rises.
    always_ff @(posedge clk or negedge en) begin
        if (!en)           count <= 8'd0;
        else if (capture)  count <= periods;
        else if (saturate) count <= 8'd255;
    end

endmodule
