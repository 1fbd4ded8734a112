// sar_ctrl testbench for the RTL and the gate-level netlists
`timescale 1ns/1ps

module sar_ctrl_tb;

    localparam integer WIDTH = 10;
    localparam integer MAX_CONVERSIONS = 16;
    localparam integer LATENCY = 10;
    localparam integer DONE_LIMIT = 20;
    localparam integer HOLD_CLOCKS = 3;
    localparam integer RESET_CLOCKS = 2;
    localparam integer ISO_AFTER_TRIAL = 5;
    localparam integer ISO_CLOCKS = 3;
    localparam real HALF_PERIOD = 10.0;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg start = 1'b0;
    reg comp = 1'b0;
    reg sleep = 1'b0;
    reg iso = 1'b0;
    reg ret_n = 1'b1;
    wire [WIDTH-1:0] dac;
    wire [WIDTH-1:0] code;
    wire done;

    sar_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .dac(dac), .code(code), .done(done),
        .sleep(sleep), .iso(iso), .ret_n(ret_n)
    );

    always #(HALF_PERIOD) clk = ~clk;

    reg [WIDTH-1:0] comp_words [0:MAX_CONVERSIONS-1];
    reg [WIDTH-1:0] expected_codes [0:MAX_CONVERSIONS-1];
    string comp_path;
    string expected_path;
    integer conversions = 0;
    integer errors = 0;
    integer trials = 0;
    integer isolation_checks = 0;

    // run control
    task automatic finish_run;
        begin
            if (errors == 0) begin
                $display("PASS sar_ctrl_tb %0d conversions, %0d trials, %0d isolation checks",
                         conversions, trials, isolation_checks);
                $finish(0);
            end else begin
                $display("FAIL sar_ctrl_tb errors: %0d", errors);
                $fatal(1, "sar_ctrl_tb failed");
            end
        end
    endtask

    task automatic error(input string message);
        begin
            errors = errors + 1;
            $display("ERROR at %0t: %s", $realtime, message);
        end
    endtask

    task automatic abort(input string message);
        begin
            error(message);
            finish_run;
        end
    endtask

    // isolated outputs
    task automatic check_isolated(input string place);
        begin
            isolation_checks = isolation_checks + 1;
            if (dac !== {WIDTH{1'b0}})
                error($sformatf("%s: dac %b with iso high, expected %b", place, dac, {WIDTH{1'b0}}));
            if (code !== {WIDTH{1'b0}})
                error($sformatf("%s: code %b with iso high, expected %b", place, code, {WIDTH{1'b0}}));
            if (done !== 1'b0)
                error($sformatf("%s: done is %b with iso high, expected 0", place, done));
        end
    endtask

    // case files
    // $readmemb takes a short line or a bad character with no more than a warning, so we
    // check every line first. It must hold ten 0 or 1 characters, or be blank or a // comment.
    function automatic integer data_lines(input string path);
        integer fd;
        integer count;
        integer index;
        string line;
        begin
            count = 0;
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("ERROR: cannot open %s", path);
                return -1;
            end
            while ($fgets(line, fd) != 0) begin
                while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"
                        || line[line.len() - 1] == " "))
                    line = line.substr(0, line.len() - 2);
                if (line.len() == 0 || line.substr(0, 1) == "//")
                    continue;
                if (line.len() != WIDTH) begin
                    $display("ERROR: %s: '%s' is not %0d bits", path, line, WIDTH);
                    $fclose(fd);
                    return -1;
                end
                for (index = 0; index < WIDTH; index = index + 1)
                    if (line[index] != "0" && line[index] != "1") begin
                        $display("ERROR: %s: '%s' holds a character other than 0 and 1", path, line);
                        $fclose(fd);
                        return -1;
                    end
                count = count + 1;
            end
            $fclose(fd);
            return count;
        end
    endfunction

    task automatic load_cases;
        integer comp_count;
        integer expected_count;
        begin
            if (!$value$plusargs("comp=%s", comp_path))
                abort("no +comp=FILE given");
            if (!$value$plusargs("expected=%s", expected_path))
                abort("no +expected=FILE given");

            comp_count = data_lines(comp_path);
            expected_count = data_lines(expected_path);
            if (comp_count < 0 || expected_count < 0)
                abort("unreadable case file");
            if (comp_count == 0)
                abort($sformatf("%s holds no conversion", comp_path));
            if (comp_count > MAX_CONVERSIONS)
                abort($sformatf("%s holds %0d conversions, more than %0d", comp_path, comp_count, MAX_CONVERSIONS));
            if (comp_count != expected_count)
                abort($sformatf("%0d comparator sequences but %0d expected codes", comp_count, expected_count));

            $readmemb(comp_path, comp_words, 0, comp_count - 1);
            $readmemb(expected_path, expected_codes, 0, comp_count - 1);
            conversions = comp_count;
        end
    endtask

    // done rises
    integer done_rises = 0;
    always @(posedge done)
        done_rises = done_rises + 1;

    // stimulus and checks
    // Inputs change and outputs are sampled on the falling edge, half a period away from
    // the rising edge, so the netlists with specify delays see the same cycle as the RTL.
    // In the first conversion we raise iso for ISO_CLOCKS clocks once trial ISO_AFTER_TRIAL
    // has been checked, and again after done. The conversion goes on under isolation, so the
    // first trial after the window must show the decisions taken while the outputs were clamped.
    initial begin
        integer conversion;
        integer bit_index;
        integer latency;
        integer hold;
        reg [WIDTH-1:0] word;
        reg [WIDTH-1:0] result;
        reg [WIDTH-1:0] trial;
        reg [WIDTH-1:0] final_code;

        $timeformat(-9, 1, " ns", 0);
        load_cases;
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n = 1'b1;
        if (done !== 1'b0)
            error($sformatf("done is %b after reset, expected 0", done));

        for (conversion = 0; conversion < conversions; conversion = conversion + 1) begin
            word = comp_words[conversion];
            result = {WIDTH{1'b0}};

            // start pulse
            @(negedge clk);
            start = 1'b1;
            done_rises = 0;
            @(negedge clk);
            start = 1'b0;

            // trials, MSB first
            for (bit_index = WIDTH - 1; bit_index >= 0; bit_index = bit_index - 1) begin
                trial = result | ({{(WIDTH - 1){1'b0}}, 1'b1} << bit_index);
                trials = trials + 1;
                if (iso) begin
                    check_isolated($sformatf("conversion %0d trial of bit %0d", conversion + 1, bit_index));
                end else begin
                    if (dac !== trial)
                        error($sformatf("conversion %0d trial of bit %0d: dac %b, expected %b",
                                        conversion + 1, bit_index, dac, trial));
                    if (done !== 1'b0)
                        error($sformatf("conversion %0d trial of bit %0d: done is %b, expected 0",
                                        conversion + 1, bit_index, done));
                end
                comp = word[bit_index];
                iso = conversion == 0 && WIDTH - bit_index >= ISO_AFTER_TRIAL
                      && WIDTH - bit_index < ISO_AFTER_TRIAL + ISO_CLOCKS;
                @(negedge clk);
                if (word[bit_index])
                    result = trial;
            end
            comp = 1'b0;

            // done
            latency = LATENCY;
            while (done !== 1'b1 && latency < DONE_LIMIT) begin
                @(negedge clk);
                latency = latency + 1;
            end
            if (done !== 1'b1)
                abort($sformatf("conversion %0d: done did not rise within %0d clocks of start",
                                conversion + 1, DONE_LIMIT));
            if (latency != LATENCY)
                error($sformatf("conversion %0d: done rose %0d clocks after start, expected %0d",
                                conversion + 1, latency, LATENCY));
            if (code !== expected_codes[conversion])
                error($sformatf("conversion %0d: code %b, expected %b",
                                conversion + 1, code, expected_codes[conversion]));
            final_code = code;

            // hold until the next start
            for (hold = 0; hold < HOLD_CLOCKS; hold = hold + 1) begin
                @(negedge clk);
                if (done !== 1'b1)
                    error($sformatf("conversion %0d: done is %b %0d clocks after it rose, expected 1",
                                    conversion + 1, done, hold + 1));
                if (code !== final_code)
                    error($sformatf("conversion %0d: code moved from %b to %b %0d clocks after done",
                                    conversion + 1, final_code, code, hold + 1));
            end
            if (done_rises != 1)
                error($sformatf("conversion %0d: done rose %0d times, expected once",
                                conversion + 1, done_rises));

            // isolation after done
            if (conversion == 0) begin
                iso = 1'b1;
                for (hold = 0; hold < ISO_CLOCKS; hold = hold + 1) begin
                    @(negedge clk);
                    check_isolated($sformatf("conversion %0d, clock %0d of iso after done", conversion + 1, hold + 1));
                end
                iso = 1'b0;
                @(negedge clk);
                if (done !== 1'b1)
                    error($sformatf("conversion %0d: done is %b after iso fell, expected 1", conversion + 1, done));
                if (code !== expected_codes[conversion])
                    error($sformatf("conversion %0d: code %b after iso fell, expected %b",
                                    conversion + 1, code, expected_codes[conversion]));
            end
        end

        finish_run;
    end

endmodule
