`timescale 1ns/1ps

module beat_counter_tb;

    // Cycle numbers are counted from the internal release, the second clk
    // edge after en rises or stress falls. An edge at cycle e is the clk edge
    // at which the synchroniser first captures the new level of q, and its
    // report is expected LATENCY cycles later.
    localparam int LATENCY = 3;
    localparam int MAX_EVENTS = 64;
    localparam int MAX_CYCLES = 40000;

    // en starts high so that the first power-down is a falling edge, which
    // the asynchronous resets need in simulation
    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       stress = 1'b0;
    logic       q = 1'b0;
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

    // clk stops low while clock_on is clear, as the reference ring does in stress
    bit clock_on = 1'b1;

    always #1.25 clk = ~clk & clock_on;

    // stimulus and expected reports
    int  toggles[MAX_EVENTS];
    int  toggle_total;
    int  report_cycles[MAX_EVENTS];
    int  report_values[MAX_EVENTS];
    int  report_total;
    bit  level;
    int  cycle;
    int  errors;
    int  passed = 0;
    int  failed = 0;

    task automatic clear_case();
        toggle_total = 0;
        report_total = 0;
        errors = 0;
    endtask

    task automatic add_toggle(input int at);
        toggles[toggle_total] = at;
        toggle_total++;
    endtask

    task automatic add_report(input int edge_cycle, input int value);
        report_cycles[report_total] = edge_cycle + LATENCY;
        report_values[report_total] = value;
        report_total++;
    endtask

    // q low at release, rising at each listed cycle, falling halfway between
    int rises[MAX_EVENTS];
    int rise_total = 0;

    task automatic add_rise(input int at);
        rises[rise_total] = at;
        rise_total++;
    endtask

    task automatic close_rises(input int last_high);
        for (int i = 0; i < rise_total; i++) begin
            add_toggle(rises[i]);
            if (i + 1 < rise_total)
                add_toggle(rises[i] + (rises[i + 1] - rises[i]) / 2);
            else if (last_high > 0)
                add_toggle(rises[i] + last_high);
        end
        rise_total = 0;
    endtask

    task automatic note(input string name, input string what);
        if (errors < 5)
            $display("FAIL %s: %s", name, what);
        errors++;
    endtask

    task automatic expect_outputs(input string name, input string moment,
                                  input bit valid_expected, input int count_expected);
        if (valid !== valid_expected || count !== count_expected[7:0])
            note(name, $sformatf("%s expected valid=%b count=%0d, seen valid=%b count=%0d",
                                 moment, valid_expected, count_expected, valid, count));
    endtask

    task automatic finish_case(input string name);
        if (errors == 0) passed++;
        else begin
            failed++;
            $display("FAIL %s: %0d mismatches", name, errors);
        end
    endtask

    // power-down, then release with q at the given level
    task automatic start(input bit start_level);
        @(negedge clk);
        en = 1'b0;
        level = start_level;
        q = level;
        repeat (4) @(negedge clk);
        en = 1'b1;
        cycle = -2;
    endtask

    // stress between clk edges
    task automatic raise_stress(input string name, input int held);
        #0.3 stress = 1'b1;
        #0.01 expect_outputs(name, "at stress", 1'b0, held);
    endtask

    task automatic stop_clock(input string name, input int periods, input int held);
        @(negedge clk);
        clock_on = 1'b0;
        repeat (periods) begin
            #2.5;
            expect_outputs(name, "clk stopped", 1'b0, held);
        end
    endtask

    // set between ticks of the clk process so the first rising edge cannot race the caller
    task automatic restart_clock();
        #0.3 clock_on = 1'b1;
    endtask

    // Run from the current negedge up to the given cycle. Each cycle q is
    // set at the falling clk edge and the outputs are checked there.
    task automatic run_until(input string name, input int last_cycle,
                             inout int next_toggle, inout int next_report,
                             inout int held);
        while (cycle < last_cycle) begin
            if (next_toggle < toggle_total && toggles[next_toggle] == cycle + 1) begin
                level = ~level;
                next_toggle++;
            end
            q = level;
            @(posedge clk);
            cycle++;
            @(negedge clk);
            if (next_report < report_total && report_cycles[next_report] == cycle) begin
                if (valid !== 1'b1 || count !== report_values[next_report][7:0])
                    note(name, $sformatf("cycle %0d expected valid=1 count=%0d, seen valid=%b count=%0d",
                                         cycle, report_values[next_report], valid, count));
                held = report_values[next_report];
                next_report++;
            end else if (valid !== 1'b0 || count !== held[7:0]) begin
                note(name, $sformatf("cycle %0d expected valid=0 count=%0d, seen valid=%b count=%0d",
                                     cycle, held, valid, count));
            end
        end
    endtask

    task automatic run_case(input string name, input bit start_level, input int last_cycle);
        int next_toggle = 0;
        int next_report = 0;
        int held = 0;
        start(start_level);
        run_until(name, last_cycle, next_toggle, next_report, held);
        if (next_report != report_total)
            note(name, $sformatf("%0d of %0d reports checked", next_report, report_total));
        finish_case(name);
    endtask

    // unknown outputs
    bit watching = 1'b0;
    int unknown_seen = 0;

    always @(posedge clk or negedge clk or count or valid) begin
        if (watching && (^{count, valid}) === 1'bx) begin
            if (unknown_seen < 5)
                $display("FAIL unknown: count=%b valid=%b at %0t", count, valid, $time);
            unknown_seen++;
        end
    end

    initial begin
        @(negedge en);
        #0.1 watching = 1'b1;
    end

    // bounded run
    initial begin
        #(2.5 * MAX_CYCLES);
        $display("FAIL watchdog: bench still running after %0d cycles", MAX_CYCLES);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

    initial begin
        int held;
        int next_toggle;
        int next_report;

        clear_case();
        level = 1'b1;
        add_toggle(30);
        for (int i = 0; i < 5; i++) begin
            add_toggle(80 + 100 * i);
            add_toggle(130 + 100 * i);
        end
        for (int i = 1; i < 5; i++) add_report(80 + 100 * i, 100);
        run_case("q high at release", 1'b1, 500);

        clear_case();
        for (int i = 0; i < 5; i++) add_rise(40 + 100 * i);
        close_rises(50);
        for (int i = 1; i < 5; i++) add_report(40 + 100 * i, 100);
        run_case("q low at release", 1'b0, 500);

        // 15 periods low is ignored, 16 and 17 are taken
        clear_case();
        add_toggle(50);  add_toggle(90);
        add_toggle(105); add_toggle(145);
        add_toggle(161); add_toggle(201);
        add_toggle(218);
        add_report(161, 111);
        add_report(218, 57);
        add_report(218 + 255, 255);
        run_case("hold-off 15 16 17", 1'b0, 500);

        clear_case();
        add_rise(15);
        add_rise(120);
        add_rise(220);
        close_rises(50);
        add_report(220, 100);
        run_case("release hold-off 15", 1'b0, 300);

        clear_case();
        add_rise(16);
        add_rise(120);
        add_rise(220);
        close_rises(50);
        add_report(120, 104);
        add_report(220, 100);
        run_case("release hold-off 16", 1'b0, 300);

        clear_case();
        for (int i = 0; i < 50; i++) begin
            add_toggle(5 + 16 * i);
            add_toggle(13 + 16 * i);
        end
        for (int i = 1; i <= 3; i++) add_report(255 * i, 255);
        run_case("16-period beat", 1'b0, 800);

        clear_case();
        for (int i = 1; i <= 3; i++) add_report(255 * i, 255);
        run_case("constant high", 1'b1, 800);

        clear_case();
        for (int i = 1; i <= 3; i++) add_report(255 * i, 255);
        run_case("constant low", 1'b0, 800);

        clear_case();
        for (int i = 0; i < 4; i++) add_rise(40 + 286 * i);
        close_rises(143);
        add_report(40 + 255, 255);
        add_report(326 + 255, 255);
        add_report(612 + 255, 255);
        run_case("286-period beat, early edge", 1'b0, 1000);

        clear_case();
        add_rise(270);
        add_rise(556);
        add_rise(842);
        close_rises(143);
        add_report(255, 255);
        add_report(270 + 255, 255);
        add_report(556 + 255, 255);
        run_case("286-period beat, late edge", 1'b0, 1000);

        // 1 1 0 1 0 0 at each falling transition
        clear_case();
        for (int i = 0; i < 5; i++) begin
            add_toggle(40 + 100 * i);
            add_toggle(90 + 100 * i);
            add_toggle(91 + 100 * i);
            add_toggle(92 + 100 * i);
        end
        for (int i = 1; i < 5; i++) add_report(40 + 100 * i, 100);
        run_case("bubbles at falling transitions", 1'b0, 500);

        // 0 0 1 0 1 1 at each rising transition
        clear_case();
        for (int i = 0; i < 5; i++) begin
            add_toggle(40 + 100 * i);
            add_toggle(41 + 100 * i);
            add_toggle(42 + 100 * i);
            add_toggle(90 + 100 * i);
        end
        for (int i = 1; i < 5; i++) add_report(40 + 100 * i, 100);
        run_case("bubbles at rising transitions", 1'b0, 500);

        clear_case();
        for (int i = 0; i < 6; i++) add_rise(20 + 33 * i);
        close_rises(16);
        for (int i = 1; i < 6; i++) add_report(20 + 33 * i, 33);
        run_case("33-period beat", 1'b0, 260);

        clear_case();
        for (int i = 0; i < 7; i++) add_rise(16 + 100 * i);
        close_rises(50);
        for (int i = 1; i < 7; i++) add_report(16 + 100 * i, 100);
        run_case("100-period beat", 1'b0, 700);

        clear_case();
        add_rise(40);
        add_rise(294);
        add_rise(548);
        close_rises(127);
        add_report(294, 254);
        add_report(548, 254);
        run_case("254-period beat", 1'b0, 700);

        // the closing 100-period beat shows that the 255 counts were normal
        clear_case();
        add_rise(40);
        add_rise(295);
        add_rise(550);
        add_rise(650);
        close_rises(50);
        add_report(295, 255);
        add_report(550, 255);
        add_report(650, 100);
        run_case("255-period beat", 1'b0, 700);

        clear_case();
        add_rise(40);
        add_rise(296);
        add_rise(552);
        add_rise(652);
        close_rises(50);
        add_report(40 + 255, 255);
        add_report(296 + 255, 255);
        add_report(652, 100);
        run_case("256-period beat", 1'b0, 700);

        // a first edge at the saturation point only starts a count
        clear_case();
        add_rise(255);
        add_rise(355);
        close_rises(50);
        add_report(355, 100);
        run_case("first edge 255 after release", 1'b0, 400);

        clear_case();
        add_rise(256);
        add_rise(356);
        close_rises(50);
        add_report(255, 255);
        add_report(356, 100);
        run_case("first edge 256 after release", 1'b0, 400);

        // en dropped while valid is high
        clear_case();
        add_rise(40);
        add_rise(140);
        add_rise(240);
        close_rises(50);
        add_report(140, 100);
        add_report(240, 100);
        start(1'b0);
        next_toggle = 0;
        next_report = 0;
        held = 0;
        run_until("reset mid-count", 240 + LATENCY, next_toggle, next_report, held);
        expect_outputs("reset mid-count", "before reset", 1'b1, 100);
        #0.3 en = 1'b0;
        #0.01 expect_outputs("reset mid-count", "at reset", 1'b0, 0);
        for (int i = 0; i < 6; i++) begin
            @(posedge clk);
            #0.3 expect_outputs("reset mid-count", "in reset", 1'b0, 0);
        end
        @(negedge clk);
        en = 1'b1;
        cycle = -2;
        toggle_total = 0;
        report_total = 0;
        add_toggle(20);
        add_rise(70);
        add_rise(170);
        add_rise(270);
        close_rises(50);
        add_report(170, 100);
        add_report(270, 100);
        next_toggle = 0;
        next_report = 0;
        held = 0;
        run_until("reset mid-count", 300, next_toggle, next_report, held);
        if (next_report != report_total)
            note("reset mid-count", "reports missing after release");
        finish_case("reset mid-count");

        // q keeps its 100-period beat through stress, where it would give
        // reports at 243, 343 and so on
        clear_case();
        for (int i = 0; i < 6; i++) add_rise(40 + 100 * i);
        close_rises(50);
        add_report(140, 100);
        start(1'b0);
        next_toggle = 0;
        next_report = 0;
        held = 0;
        run_until("stress mid-count", 190, next_toggle, next_report, held);
        raise_stress("stress mid-count", 100);
        run_until("stress mid-count", 600, next_toggle, next_report, held);
        if (next_report != report_total)
            note("stress mid-count", "report before stress missing");
        @(negedge clk);
        stress = 1'b0;
        finish_case("stress mid-count");

        // stress raised while valid is high, with clk running and then stopped
        clear_case();
        for (int i = 0; i < 6; i++) add_rise(40 + 60 * i);
        close_rises(30);
        add_report(100, 60);
        start(1'b0);
        next_toggle = 0;
        next_report = 0;
        held = 0;
        run_until("stress after valid count", 100 + LATENCY, next_toggle, next_report, held);
        expect_outputs("stress after valid count", "before stress", 1'b1, 60);
        raise_stress("stress after valid count", 60);
        run_until("stress after valid count", 400, next_toggle, next_report, held);
        if (next_report != report_total)
            note("stress after valid count", "report before stress missing");
        stop_clock("stress after valid count", 80, 60);
        stress = 1'b0;
        restart_clock();
        finish_case("stress after valid count");

        // After the stress release the rise at 15 lies in the hold-off, the
        // rise at 120 ends the discarded first beat and 197 the first count.
        clear_case();
        add_rise(40);
        add_rise(140);
        add_rise(240);
        close_rises(50);
        add_report(140, 100);
        start(1'b0);
        next_toggle = 0;
        next_report = 0;
        held = 0;
        run_until("stress release", 200, next_toggle, next_report, held);
        raise_stress("stress release", 100);
        stop_clock("stress release", 40, 100);
        stress = 1'b0;
        cycle = -2;
        toggle_total = 0;
        report_total = 0;
        add_rise(15);
        add_rise(120);
        add_rise(197);
        add_rise(297);
        close_rises(50);
        add_report(197, 77);
        add_report(297, 100);
        next_toggle = 0;
        next_report = 0;
        restart_clock();
        run_until("stress release", 350, next_toggle, next_report, held);
        if (next_report != report_total)
            note("stress release", $sformatf("%0d of %0d reports checked", next_report, report_total));
        finish_case("stress release");

        // en cycled while stress stays high, so count clears and nothing is released
        clear_case();
        for (int i = 0; i < 6; i++) add_rise(40 + 100 * i);
        close_rises(50);
        add_report(140, 100);
        start(1'b0);
        next_toggle = 0;
        next_report = 0;
        held = 0;
        run_until("power-down in stress", 160, next_toggle, next_report, held);
        raise_stress("power-down in stress", 100);
        run_until("power-down in stress", 200, next_toggle, next_report, held);
        #0.3 en = 1'b0;
        #0.01 expect_outputs("power-down in stress", "at power-down", 1'b0, 0);
        held = 0;
        run_until("power-down in stress", 210, next_toggle, next_report, held);
        en = 1'b1;
        run_until("power-down in stress", 560, next_toggle, next_report, held);
        if (next_report != report_total)
            note("power-down in stress", "report before stress missing");
        stress = 1'b0;
        cycle = -2;
        toggle_total = 0;
        report_total = 0;
        add_toggle(20);
        add_rise(70);
        add_rise(170);
        add_rise(270);
        close_rises(50);
        add_report(170, 100);
        add_report(270, 100);
        next_toggle = 0;
        next_report = 0;
        run_until("power-down in stress", 300, next_toggle, next_report, held);
        if (next_report != report_total)
            note("power-down in stress", $sformatf("%0d of %0d reports checked", next_report, report_total));
        finish_case("power-down in stress");

        if (unknown_seen == 0) passed++;
        else begin
            failed++;
            $display("FAIL unknown outputs: %0d samples", unknown_seen);
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
