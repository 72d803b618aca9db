`timescale 1ns/1ps

module logic_tb;

    localparam int MAX_CASES = 256;
    localparam int SHOWN = 20;

    // en starts high because the asynchronous resets act only on a falling
    // edge in simulation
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

    int    case_starts[MAX_CASES];
    string case_names[MAX_CASES];
    int    case_total = 0;
    int    step = 0;
    int    failures = 0;
    int    compared = 0;

    function automatic int case_of(input int at);
        int index = 0;
        for (int i = 0; i < case_total; i++)
            if (case_starts[i] <= at) index = i;
        return index;
    endfunction

    task automatic fail(input string what);
        int index = case_of(step);
        if (failures < SHOWN)
            $display("FAIL %s step %0d: %s", case_names[index], step - case_starts[index], what);
        failures++;
    endtask

    // a step is four characters, clock en stress q, each 0 or 1
    function automatic int step_word(input string text);
        int word;
        word = 0;
        if (text.len() != 4) return -1;
        for (int i = 0; i < 4; i++) begin
            if (text[i] != "0" && text[i] != "1") return -1;
            word = 2 * word + (text[i] == "1");
        end
        return word;
    endfunction

    function automatic int open_input(input string name);
        string path;
        int file;
        if (!$value$plusargs({name, "=%s"}, path)) begin
            $display("error: +%s=FILE not given", name);
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        return file;
    endfunction

    initial begin
        int         cases;
        int         stimulus;
        int         reports;
        int         code;
        int         start;
        string      name;
        string      text;
        int         word;
        int         report_step;
        int         report_count;
        int         last_report_step;
        logic [7:0] previous;

        cases = open_input("cases");
        stimulus = open_input("stimulus");
        reports = open_input("reports");

        // case names by first step
        forever begin
            code = $fscanf(cases, "%d %s\n", start, name);
            if (code == -1) break;
            if (code != 2 || case_total == MAX_CASES
                    || (case_total > 0 && start <= case_starts[case_total - 1])) begin
                $display("error: case list unreadable after %0d cases", case_total);
                $fatal(1);
            end
            case_starts[case_total] = start;
            case_names[case_total] = name;
            case_total++;
        end
        if (case_total == 0 || case_starts[0] != 0) begin
            $display("error: case list does not start at step 0");
            $fatal(1);
        end

        report_step = -1;
        last_report_step = -1;
        code = $fscanf(reports, "%d %d\n", report_step, report_count);
        if (code == -1) report_step = -1;
        else if (code != 2) begin
            $display("error: first report unreadable");
            $fatal(1);
        end

        // one step a clk period, inputs applied at the falling edge, outputs
        // checked at the next falling edge
        previous = 8'd0;
        forever begin
            code = $fscanf(stimulus, "%s\n", text);
            if (code == -1) break;
            if (code == 1) word = step_word(text);
            if (code != 1 || word < 0) begin
                $display("error: stimulus step %0d unreadable", step);
                $fatal(1);
            end

            en = word[2];
            stress = word[1];
            q = word[0];
            #1.25 if (word[3]) clk = 1'b1;
            #1.25 clk = 1'b0;

            if (step == report_step) begin
                compared++;
                if (valid !== 1'b1 || count !== report_count[7:0])
                    fail($sformatf("report of %0d expected, seen valid=%b count=%0d",
                                   report_count, valid, count));

                last_report_step = report_step;
                code = $fscanf(reports, "%d %d\n", report_step, report_count);
                if (code == -1) report_step = -1;
                else if (code != 2 || report_step <= last_report_step) begin
                    $display("error: report after step %0d unreadable or out of order", last_report_step);
                    $fatal(1);
                end
            end else begin
                if (valid !== 1'b0)
                    fail($sformatf("valid=%b with no report expected, count=%0d", valid, count));
                else if (en !== 1'b1 && count !== 8'd0)
                    fail($sformatf("count=%0d in power-down", count));
                else if (en === 1'b1 && count !== previous)
                    fail($sformatf("count moved from %0d to %0d with no report", previous, count));
            end

            previous = count;
            step++;
        end

        if (report_step >= 0) begin
            $display("error: report at step %0d lies past the last step %0d", report_step, step - 1);
            $fatal(1);
        end

        $display("steps = %0d", step);
        $display("compared = %0d", compared);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
