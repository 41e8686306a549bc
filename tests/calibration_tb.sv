`timescale 1ns/1ps

module calibration_tb;

    localparam real ClockPeriod = 62.5;
    localparam real ClockHz = 16.0e6;
    localparam int  WindowCycles = 20;
    localparam int  Prescale = 8;
    localparam int  Threshold = 58;
    localparam int  CountMax = 127;
    localparam int  Bits = 4;
    localparam int  SettleCycles = 2;
    localparam int  CompareCycle = 26;
    localparam int  SearchCycles = 118;
    localparam int  HoldCycles = 20;
    localparam int  MaxCycles = 200;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       lo_div = 1'b0;
    logic [3:0] word;
    logic       done;
    logic       enable;

    calibration dut (.*);

    real    frequency_hz [16];
    real    phase;
    real    window_open;
    logic   retime = 1'b0;
    logic   loaded = 1'b0;
    integer cycles = 0;
    integer failures = 0;
    integer unknown_outputs = 0;
    logic   armed = 1'b0;

    integer expected_trial [Bits];
    integer expected_count [Bits];
    integer expected_word;
    integer seen_trial [Bits];
    integer seen_count [Bits];
    integer step_index = 0;
    integer enable_rise;
    integer enable_fall;

    // expected search, same rule as the python model
    function automatic integer window_count(input real frequency, input real phase);
        real    cycles;
        integer counted;
        cycles = frequency * WindowCycles / (Prescale * ClockHz);
        counted = $rtoi($floor(cycles + phase));
        return counted > CountMax ? CountMax : counted;
    endfunction

    task automatic expect_search;
        integer bit_index;
        integer trial;
        expected_word = 0;
        for (bit_index = 0; bit_index < Bits; bit_index = bit_index + 1) begin
            trial = expected_word | (1 << (Bits - 1 - bit_index));
            expected_trial[bit_index] = trial;
            expected_count[bit_index] = window_count(frequency_hz[trial], phase);
            if (expected_count[bit_index] >= Threshold) expected_word = trial;
        end
    endtask

    task automatic fail(input string message);
        failures = failures + 1;
        $display("error %s", message);
    endtask

    // clock
    always #(ClockPeriod / 2) clk = !clk;

    always @(posedge clk)
        if (rst_n !== 1'b1) cycles <= 0;
        else                cycles <= cycles + 1;

    // Each window must open with an LO/8 edge phase * period before the opening clock edge.
    // At every step start LO/8 takes the new word's frequency, and its cycles up to that
    // edge are stretched or shrunk, so it never stops and the held counter clear still
    // reaches the LO/8 domain. The edge goes 1 ps early, so a zero phase does not race the
    // clock edge.
    always @(posedge dut.counter_clear) begin
        #0.001;
        window_open = $realtime - 0.001 + SettleCycles * ClockPeriod;
        retime = 1'b1;
    end

    // prescaler model, LO/8 only while enable is high
    initial begin
        real    period;
        real    cycle_period;
        real    next_rise;
        real    edge_time;
        integer rises;
        integer rises_left;

        wait (loaded);
        forever begin
            if (enable !== 1'b1) begin
                lo_div = 1'b0;
                wait (enable === 1'b1);
                retime = 1'b0;
                period = Prescale * 1.0e9 / frequency_hz[word];
                cycle_period = period;
                rises_left = 0;
                next_rise = $realtime + period / 2;
            end

            #(next_rise - $realtime);
            if (enable === 1'b1) begin
                lo_div = 1'b1;
                #(cycle_period / 2) lo_div = 1'b0;
                if (rises_left > 0) begin
                    rises_left = rises_left - 1;
                    if (rises_left == 0) cycle_period = period;
                end
                next_rise = next_rise + cycle_period;

                if (retime) begin
                    retime = 1'b0;
                    period = Prescale * 1.0e9 / frequency_hz[word];
                    edge_time = window_open - phase * period - 0.001;
                    rises = $rtoi((edge_time - $realtime) / period + 1.0);
                    if (rises < 2) begin
                        fail("LO/8 too slow to carry the clear before the window");
                        rises = 2;
                    end
                    cycle_period = (edge_time - $realtime) / (rises - 0.5);
                    next_rise = $realtime + cycle_period / 2;
                    rises_left = rises;
                end
            end
        end
    end

    // steps
    always @(posedge clk)
        if (rst_n === 1'b1 && dut.starting === 1'b0 && dut.cycle == 5'(CompareCycle)) begin
            $display("step %0d %0d", word, dut.count);
            if (step_index < Bits) begin
                seen_trial[step_index] = word;
                seen_count[step_index] = dut.count;
            end
            step_index = step_index + 1;
        end

    // Unknown outputs are counted from the third clock edge after reset is first asserted,
    // and at every edge after that, mid-search resets included.
    initial begin
        wait (rst_n === 1'b0);
        repeat (2) @(posedge clk);
        #1 armed = 1'b1;
    end

    // Icarus 13 reports a fully known concatenation as unknown, so each output is tested alone.
    always @(posedge clk)
        if (armed && ($isunknown(word) || $isunknown(done) || $isunknown(enable))) begin
            unknown_outputs = unknown_outputs + 1;
            $display("error output unknown at %0t ns, word %b done %b enable %b", $realtime, word, done, enable);
        end

    // prescaler enable, low in reset and after done
    always @(posedge clk)
        if (armed && enable === 1'b1 && (rst_n !== 1'b1 || done === 1'b1))
            fail($sformatf("enable high at %0t ns with rst_n %b done %b", $realtime, rst_n, done));

    // reset
    task automatic release_reset;
        @(negedge clk);
        #10;
        step_index = 0;
        rst_n = 1'b1;
    endtask

    task automatic assert_reset;
        @(posedge clk);
        #7 rst_n = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    // search under test
    task automatic check_search(input integer number);
        integer edges;
        integer index;
        logic [3:0] found;

        expect_search;
        release_reset;
        edges = 0;
        enable_rise = -1;
        enable_fall = -1;
        while (done !== 1'b1 && edges < MaxCycles) begin
            @(posedge clk);
            #1 edges = edges + 1;
            if (enable === 1'b1 && enable_rise < 0) enable_rise = cycles;
            if (enable !== 1'b1 && enable_rise >= 0 && enable_fall < 0) enable_fall = cycles;
        end
        if (done !== 1'b1) begin
            fail($sformatf("vector %0d no done after %0d cycles", number, MaxCycles));
            return;
        end

        found = word;
        $display("done %0d %0d", cycles, found);
        $display("enable %0d %0d", enable_rise, enable_fall);
        if (enable_rise < 0 || enable_fall != cycles)
            fail($sformatf("vector %0d enable from cycle %0d to %0d, done at %0d", number, enable_rise, enable_fall,
                           cycles));
        $display("vector %0d expected %0d word %0d cycles %0d", number, expected_word, found, cycles);
        if (cycles != SearchCycles)
            fail($sformatf("vector %0d done after %0d cycles, not %0d", number, cycles, SearchCycles));
        if (found !== 4'(expected_word))
            fail($sformatf("vector %0d word %0d, expected %0d", number, found, expected_word));
        if (step_index != Bits)
            fail($sformatf("vector %0d took %0d steps", number, step_index));
        else
            for (index = 0; index < Bits; index = index + 1)
                if (seen_trial[index] != expected_trial[index] || seen_count[index] != expected_count[index])
                    fail($sformatf("vector %0d step %0d trial %0d count %0d, expected %0d %0d", number, index,
                                   seen_trial[index], seen_count[index], expected_trial[index], expected_count[index]));

        repeat (HoldCycles) begin
            @(posedge clk);
            #1;
            if (done !== 1'b1 || word !== found) begin
                fail($sformatf("vector %0d word or done moved after done", number));
                break;
            end
        end
        $display("final %0d", word);
    endtask

    // vectors
    initial begin
        string  path;
        integer file;
        integer number;
        integer index;
        integer items;
        integer seed;
        logic   abort;

        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error no +vectors");
            $finish;
        end
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        abort = $test$plusargs("abort");
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error cannot open %s", path);
            $finish;
        end

        // power-up, every register unknown
        #20 rst_n = 1'b0;
        repeat (3) @(posedge clk);

        number = 0;
        while ($fscanf(file, "%f", phase) == 1) begin
            items = 1;
            for (index = 0; index < 16; index = index + 1)
                items = items + $fscanf(file, "%f", frequency_hz[index]);
            if (items != 17) begin
                fail($sformatf("vector %0d is short", number));
                break;
            end
            loaded = 1'b1;

            // A search is cut by reset at a random cycle first. The reset edge falls between
            // clock edges to exercise the asynchronous assert.
            if (abort) begin
                release_reset;
                repeat (9 + $unsigned($random(seed)) % (SearchCycles - 10)) @(posedge clk);
                #7 rst_n = 1'b0;
                repeat (2) @(posedge clk);
            end

            check_search(number);
            assert_reset;
            number = number + 1;
        end
        $fclose(file);

        $display("vectors %0d", number);
        $display("failures %0d", failures);
        $display("unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
