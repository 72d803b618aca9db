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
    // live starts the hold-off and armed starts the period count, which
    // places the release reference for both at the internal release edge.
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
    // quiet saturates at 16 and counts periods since the last edge of q,
    // or since the release, so bit 4 alone opens the gate.
    logic [4:0] quiet;
    logic       taken;

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            quiet <= 5'd0;
            taken <= 1'b0;
        end else begin
            if (toggle)
                quiet <= 5'd1;
            else if (live && !quiet[4])
                quiet <= quiet + 5'd1;
            taken <= rise & quiet[4];
        end
    end

    // period count and terminal flag
    // full is registered from a compare against 254, so it marks the
    // cycle in which periods reads 255.
    logic [7:0] periods;
    logic       full;
    logic       started;
    logic       report;

    assign report = taken ? started : full;

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            periods <= 8'd0;
            full    <= 1'b0;
            started <= 1'b0;
        end else begin
            if (taken || full)
                periods <= 8'd1;
            else if (armed)
                periods <= periods + 8'd1;
            full <= armed & ~taken & (periods == 8'd254);
            // a saturated report clears started, so the next taken edge
            // only starts a count and no short count follows a 255
            if (taken)
                started <= 1'b1;
            else if (full)
                started <= 1'b0;
        end
    end

    // outputs
    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) valid <= 1'b0;
        else             valid <= report;
    end

    // count is cleared only in power-down and holds through stress. Its reset
    // is released straight from en, which is safe because report stays low
    // for many cycles after en rises.
    always_ff @(posedge clk or negedge en) begin
        if (!en)         count <= 8'd0;
        else if (report) count <= taken ? periods : 8'd255;
    end

endmodule
