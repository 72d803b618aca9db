`timescale 1ns/1ps

module reset_tb;

    localparam int CYCLES = 1200;
    localparam int BEAT = 40;
    localparam int BEATING = 600;

    // declared without initial values to power up unknown, as the counter's
    // registers do
    logic       clk;
    logic       en;
    logic       stress;
    logic       q;
    logic [7:0] count;
    logic       valid;

    beat_counter dut (
        .clk(clk),
        .en(en),
        .stress(stress),
        .q(q),
        .count(count),
        .valid(valid)
    );

    int checked = 0;
    int unknown = 0;
    int reports = 0;

    task automatic check_outputs(input string moment);
        logic [8:0] outputs;
        outputs = {valid, count};
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            checked++;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (unknown < 10) begin
                    if (bit_index == 8) $display("FAIL %s: valid is %b", moment, valid);
                    else $display("FAIL %s: count[%0d] is %b", moment, bit_index, count[bit_index]);
                end
                unknown++;
            end
        end
    endtask

    initial begin
        // clk is parked low first, because a step from x to 1 is a rising edge
        #5 clk = 1'b0;

        // en low from x is a falling edge, held with no clock
        #5 en = 1'b0;
        #40 check_outputs("in reset");

        stress = 1'b0;
        q = 1'b0;
        #5 en = 1'b1;

        // a beat with a bubble before each rising transition, then q held
        // high into saturation
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            if (cycle < BEATING)
                q = (cycle % BEAT) >= BEAT / 2 || (cycle % BEAT) == 17;
            else
                q = 1'b1;
            #1.25 clk = 1'b1;
            #1.25 clk = 1'b0;

            check_outputs($sformatf("cycle %0d", cycle));
            if (valid === 1'b1) reports++;
        end

        $display("cycles = %0d", CYCLES);
        $display("reports = %0d", reports);
        $display("unknown_outputs = %0d", unknown);
        $display("checked_outputs = %0d", checked);
        $finish;
    end

endmodule
