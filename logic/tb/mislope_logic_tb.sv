// Mislope logic testbench

`timescale 1ns / 1ps

module mislope_logic_tb;

    // Clock and analog model at typical
    parameter real CLOCK_PERIOD_NS     = 10.0;
    parameter real PEDESTAL_MV         = 10.0;
    parameter real GAIN_MV_PER_FC      = 2.0;
    parameter real SLOPE_MV_PER_NS     = 0.235;
    parameter real COMPARATOR_DELAY_NS = 9.0;
    parameter int  RAMP_BASE_UNITS     = 117;
    parameter real EARLIEST_PACKET_NS  = 60.0;
    parameter int  WATCHDOG_CYCLES     = 3_000_000;

    localparam int         MIN_WINDOW   = 15;
    localparam int         MIN_SHUTTER  = 10;
    localparam int         FULL_CODE    = 255;
    localparam int         READY_CYCLES = 400;
    localparam logic [4:0] MIDDLE_WORD  = 5'd16;

    // Both ends, alternating bits and single bits
    localparam logic [4:0] TRIM_WORDS[6] = '{5'd0, 5'd31, 5'd21, 5'd10, 5'd1, 5'd30};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       frame = 1'b0;
    logic       gate = 1'b0;
    logic       convert = 1'b0;
    logic       comp = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] trim_data = '0;

    logic       clear, reset, reset_fine, connect, connect_fine;
    logic       sample_rst, sample_sig, precharge, ramp_run;
    logic [4:0] trim;
    logic [7:0] code;
    logic       underflow, ready;

    mislope_logic dut (
        .clk, .rst_n, .frame, .gate, .convert, .comp, .trim_load, .trim_data,
        .clear, .reset, .reset_fine, .connect, .connect_fine, .sample_rst, .sample_sig,
        .precharge, .ramp_run, .trim, .code, .underflow, .ready
    );

    always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int sequence_checks = 0;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0t: %s", $realtime, message);
    endfunction

    function automatic void expect_equal(input string what, input int seen, input int wanted);
        sequence_checks++;
        if (seen != wanted)
            fail($sformatf("%s is %0d, expected %0d", what, seen, wanted));
    endfunction

    // Analog side: integrator, sample stage, ramp and comparator

    real cf_charge_fc = 0.0;
    real reset_sample_fc = 0.0;
    real signal_fc = 0.0;
    real ramp_start_ns = 0.0;
    real comp_rise_ns = 0.0;
    real ramp_stop_ns = 0.0;
    int  conversion_id = 0;
    int  crossing_id = -1;
    int  dropped_packets = 0;

    function automatic bit integrating();
        return connect && connect_fine && !reset && !reset_fine && !clear;
    endfunction

    // Give a packet to cf, or to the reset loop outside a window
    function automatic void deliver(input real charge_fc);
        if (integrating())
            cf_charge_fc += charge_fc;
        else
            dropped_packets++;
    endfunction

    function automatic real level_mv(input real charge_fc);
        return PEDESTAL_MV + GAIN_MV_PER_FC * charge_fc;
    endfunction

    // The ramp current is the DAC's base units plus the trim word
    function automatic real ramp_slope(input logic [4:0] word);
        return SLOPE_MV_PER_NS * real'(RAMP_BASE_UNITS + int'(word))
               / real'(RAMP_BASE_UNITS + int'(MIDDLE_WORD));
    endfunction

    always @(posedge clear) cf_charge_fc = 0.0;
    always @(negedge sample_rst) reset_sample_fc = cf_charge_fc;

    // Hold the signal and show the comparator its sign
    always @(negedge sample_sig) begin
        signal_fc = cf_charge_fc - reset_sample_fc;
        comp <= #(COMPARATOR_DELAY_NS) (level_mv(signal_fc) < 0.0);
    end

    always @(posedge sample_sig) comp <= #(COMPARATOR_DELAY_NS) 1'b0;

    // Schedule the crossing, which a ramp stopped before it never reaches
    always @(posedge ramp_run) begin
        conversion_id++;
        ramp_start_ns = $realtime;
        if (level_mv(signal_fc) >= 0.0)
            crossing_id <= #(level_mv(signal_fc) / ramp_slope(trim)) conversion_id;
    end

    always @(crossing_id)
        if (crossing_id == conversion_id && ramp_run)
            comp <= #(COMPARATOR_DELAY_NS) 1'b1;

    always @(posedge comp) comp_rise_ns = $realtime;

    always @(negedge ramp_run) begin
        ramp_stop_ns = $realtime;
        comp <= #(COMPARATOR_DELAY_NS) 1'b0;
    end

    // Count whole clock periods from the ramp start to the comparator edge
    function automatic int expected_code(input real charge_fc, input logic [4:0] word,
                                         output bit expected_underflow);
        real crossing_ns;
        int  periods;
        if (level_mv(charge_fc) < 0.0) begin
            expected_underflow = 1'b1;
            return 0;
        end
        crossing_ns = level_mv(charge_fc) / ramp_slope(word) + COMPARATOR_DELAY_NS;
        periods = int'($floor(crossing_ns / CLOCK_PERIOD_NS));
        expected_underflow = (periods == 0);
        return (periods > FULL_CODE) ? FULL_CODE : periods;
    endfunction

    // Charge whose crossing falls in the middle of the code's clock period
    function automatic real charge_for_code(input int wanted_code);
        real ramp_ns;
        ramp_ns = (real'(wanted_code) + 0.5) * CLOCK_PERIOD_NS - COMPARATOR_DELAY_NS;
        return (ramp_ns * ramp_slope(MIDDLE_WORD) - PEDESTAL_MV) / GAIN_MV_PER_FC;
    endfunction

    // Measure windows and shutters in clock periods
    // connect_fine closes three steps into a window and opens three steps into a shutter or the
    // hold, so its pulses and gaps last exactly as long as the windows and shutters.
    int  window_lengths[$];
    int  shutter_lengths[$];
    real connect_fine_edge_ns = 0.0;

    function automatic int periods_since(input real start_ns);
        return int'(($realtime - start_ns) / CLOCK_PERIOD_NS);
    endfunction

    always @(posedge connect_fine) begin
        shutter_lengths.push_back(periods_since(connect_fine_edge_ns));
        connect_fine_edge_ns = $realtime;
    end

    always @(negedge connect_fine) begin
        window_lengths.push_back(periods_since(connect_fine_edge_ns));
        connect_fine_edge_ns = $realtime;
    end

    // Stimulus helpers

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        frame = 1'b0;
        gate = 1'b0;
        convert = 1'b0;
        trim_load = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(3);
    endtask

    task automatic check_idle_outputs(input string when);
        expect_equal({when, ": clear"}, int'(clear), 1);
        expect_equal({when, ": reset"}, int'(reset), 1);
        expect_equal({when, ": reset_fine"}, int'(reset_fine), 1);
        expect_equal({when, ": connect"}, int'(connect), 0);
        expect_equal({when, ": connect_fine"}, int'(connect_fine), 0);
        expect_equal({when, ": sample_rst"}, int'(sample_rst), 1);
        expect_equal({when, ": sample_sig"}, int'(sample_sig), 1);
        expect_equal({when, ": precharge"}, int'(precharge), 1);
        expect_equal({when, ": ramp_run"}, int'(ramp_run), 0);
    endtask

    task automatic load_trim(input logic [4:0] word);
        @(negedge clk);
        trim_data = word;
        trim_load = 1'b1;
        @(negedge clk);
        trim_load = 1'b0;
        trim_data = ~word;
        cycles(2);
        expect_equal($sformatf("trim after loading %0d", word), int'(trim), int'(word));
    endtask

    // Request a frame and return at the end of the reset sample
    task automatic start_frame();
        int waited;
        @(negedge clk);
        frame = 1'b1;
        cycles(2);
        frame = 1'b0;
        waited = 0;
        while (!connect && waited < 100) begin
            cycles(1);
            waited++;
        end
        while (sample_rst && waited < 100) begin
            cycles(1);
            waited++;
        end
        if (waited >= 100)
            fail("the frame did not reach the end of its reset sample");
        expect_equal("ready during the frame", int'(ready), 0);
    endtask

    // Open one gate at a phase after the rising clock edge, with one packet in it
    task automatic open_gate(input int high_cycles, input real packet_fc, input real packet_ns,
                             input bit last, input real phase_ns = 3.0);
        real high_ns;
        high_ns = real'(high_cycles) * CLOCK_PERIOD_NS;
        @(posedge clk);
        #(phase_ns);
        gate = 1'b1;
        if (last)
            convert = 1'b1;
        if (packet_ns < high_ns) begin
            #(packet_ns);
            deliver(packet_fc);
            #(high_ns - packet_ns);
            gate = 1'b0;
        end else begin
            #(high_ns);
            gate = 1'b0;
            #(packet_ns - high_ns);
            deliver(packet_fc);
        end
    endtask

    // Wait for the result and compare it with the model
    task automatic check_conversion(input string name, input real charge_fc,
                                    input logic [4:0] word = MIDDLE_WORD);
        int waited;
        int wanted;
        bit wanted_underflow;
        waited = 0;
        while (!ready && waited < READY_CYCLES) begin
            cycles(1);
            waited++;
        end
        convert = 1'b0;
        wanted = expected_code(charge_fc, word, wanted_underflow);
        checks++;
        if (!ready)
            fail($sformatf("%s: no result within %0d cycles", name, READY_CYCLES));
        else if (int'(code) != wanted || underflow != wanted_underflow)
            fail($sformatf("%s: %.3f fC read code %0d underflow %0d, expected %0d underflow %0d",
                           name, charge_fc, code, underflow, wanted, wanted_underflow));
    endtask

    // One frame with a single gate, converted
    task automatic convert_charge(input string name, input real charge_fc,
                                  input logic [4:0] word = MIDDLE_WORD);
        start_frame();
        cycles(MIN_SHUTTER + 2);
        open_gate(20, charge_fc, 100.0, 1'b1);
        check_conversion(name, charge_fc, word);
    endtask

    // The ramp stops on the third clock edge after the comparator rises
    function automatic void check_ramp_stop(input string name);
        real late_ns;
        late_ns = ramp_stop_ns - comp_rise_ns;
        sequence_checks++;
        if (comp_rise_ns < ramp_start_ns || late_ns <= 2.0 * CLOCK_PERIOD_NS
            || late_ns > 3.0 * CLOCK_PERIOD_NS)
            fail($sformatf("%s: the ramp stopped %.1f ns after the comparator edge", name,
                           late_ns));
    endfunction

    function automatic string list_text(input int values[$]);
        string text;
        text = "";
        foreach (values[index])
            text = {text, (index == 0) ? "" : " ", $sformatf("%0d", values[index])};
        return {"(", text, ")"};
    endfunction

    // Compare lengths after the given number of leading entries
    function automatic void expect_lengths(input string name, input int seen[$], input int skip,
                                           input int wanted[$]);
        int kept[$];
        bit same;
        for (int index = skip; index < seen.size(); index++)
            kept.push_back(seen[index]);
        same = (kept.size() == wanted.size());
        foreach (wanted[index])
            if (same && kept[index] != wanted[index])
                same = 1'b0;
        sequence_checks++;
        if (!same)
            fail($sformatf("%s are %s, expected %s", name, list_text(kept), list_text(wanted)));
    endfunction

    // Tests

    task automatic test_reset_and_trim();
        $display("reset values and trim register");
        apply_reset();
        check_idle_outputs("after reset");
        expect_equal("trim after reset", int'(trim), int'(MIDDLE_WORD));
        expect_equal("code after reset", int'(code), 0);
        expect_equal("underflow after reset", int'(underflow), 0);
        expect_equal("ready after reset", int'(ready), 0);

        foreach (TRIM_WORDS[index])
            load_trim(TRIM_WORDS[index]);

        // Hold the word while the data input moves
        trim_data = 5'd5;
        cycles(4);
        expect_equal("trim with trim_load low", int'(trim), 30);

        // Convert at both ends of the trim range
        load_trim(5'd0);
        convert_charge("235 fC at word 0", 235.0, 5'd0);
        load_trim(5'd31);
        convert_charge("235 fC at word 31", 235.0, 5'd31);
        expect_equal("trim after a conversion", int'(trim), 31);

        apply_reset();
        expect_equal("trim after a second reset", int'(trim), int'(MIDDLE_WORD));
    endtask

    task automatic test_code_sweep();
        $display("code sweep, 256 conversions at word %0d", MIDDLE_WORD);
        for (int wanted = 0; wanted <= FULL_CODE; wanted++) begin
            convert_charge($sformatf("code %0d", wanted), charge_for_code(wanted));
            if (wanted > 0)
                check_ramp_stop($sformatf("code %0d", wanted));
        end
    endtask

    task automatic test_saturation();
        real ramp_high_ns;
        $display("saturation");
        convert_charge("crossing in the 256th period", charge_for_code(256));
        convert_charge("crossing in the 300th period", charge_for_code(300));

        // No crossing at all: the full count stops the ramp
        start_frame();
        cycles(MIN_SHUTTER + 2);
        open_gate(20, 2000.0, 100.0, 1'b1);
        @(posedge ramp_run);
        ramp_high_ns = $realtime;
        @(negedge ramp_run);
        expect_equal("ramp periods without a crossing", periods_since(ramp_high_ns), 258);
        check_conversion("no crossing", 2000.0);
    endtask

    task automatic test_underflow();
        $display("underflow");
        convert_charge("comparator high before the ramp", -20.0);
        convert_charge("comparator high at the first sample", charge_for_code(0) + 0.4);
        convert_charge("first code after an underflow", charge_for_code(1));
        convert_charge("comparator high at the second sample", charge_for_code(1) + 0.1);
    endtask

    task automatic test_short_gates();
        $display("one-cycle gates and gaps");

        // Four one-cycle gates, each extended to the shortest window
        start_frame();
        cycles(MIN_SHUTTER + 2);
        window_lengths.delete();
        shutter_lengths.delete();
        for (int index = 0; index < 4; index++) begin
            open_gate(1, 10.0, EARLIEST_PACKET_NS, index == 3);
            if (index < 3)
                cycles(24);
        end
        check_conversion("four one-cycle gates", 40.0);
        expect_lengths("windows of one-cycle gates", window_lengths, 0,
                       '{MIN_WINDOW, MIN_WINDOW, MIN_WINDOW, MIN_WINDOW});
        expect_lengths("shutters after one-cycle gates", shutter_lengths, 1, '{15, 15, 15});

        // One-cycle gaps, each extended to the shortest shutter
        start_frame();
        cycles(MIN_SHUTTER + 2);
        window_lengths.delete();
        shutter_lengths.delete();
        @(posedge clk);
        #(CLOCK_PERIOD_NS / 2.0);
        gate = 1'b1;
        #(20.0 * CLOCK_PERIOD_NS);
        deliver(30.0);
        #(20.0 * CLOCK_PERIOD_NS);
        for (int index = 0; index < 2; index++) begin
            gate = 1'b0;
            #(CLOCK_PERIOD_NS);
            gate = 1'b1;
            if (index == 1)
                convert = 1'b1;
            #(30.0 * CLOCK_PERIOD_NS);
            deliver(30.0);
            #(10.0 * CLOCK_PERIOD_NS);
        end
        gate = 1'b0;
        check_conversion("one-cycle gaps", 90.0);
        expect_lengths("windows around one-cycle gaps", window_lengths, 0, '{40, 31, 31});
        expect_lengths("shutters of one-cycle gaps", shutter_lengths, 1,
                       '{MIN_SHUTTER, MIN_SHUTTER});
    endtask

    task automatic test_window_limits();
        $display("window and shutter limits");

        // Lengths either side of the minimum follow the gate
        start_frame();
        cycles(MIN_SHUTTER + 2);
        window_lengths.delete();
        shutter_lengths.delete();
        open_gate(14, 5.0, 100.0, 1'b0);
        cycles(12);
        open_gate(16, 5.0, 100.0, 1'b0);
        cycles(9);
        open_gate(MIN_WINDOW, 5.0, 100.0, 1'b1);
        check_conversion("windows near the minimum", 15.0);
        expect_lengths("windows near the minimum", window_lengths, 0, '{MIN_WINDOW, 16, MIN_WINDOW});
        expect_lengths("shutters near the minimum", shutter_lengths, 1, '{11, MIN_SHUTTER});

        // Two-microsecond windows and shutters, and a window past the step counter's range
        start_frame();
        cycles(MIN_SHUTTER + 2);
        window_lengths.delete();
        shutter_lengths.delete();
        open_gate(200, 50.0, 1900.0, 1'b0);
        cycles(200);
        open_gate(300, 50.0, 2900.0, 1'b1);
        check_conversion("long windows", 100.0);
        expect_lengths("long windows", window_lengths, 0, '{200, 300});
        expect_lengths("long shutters", shutter_lengths, 1, '{200});

        // The earliest packet at each clock phase
        for (int phase = 1; phase <= 9; phase += 2) begin
            start_frame();
            cycles(MIN_SHUTTER + 2);
            open_gate(20, 100.0, EARLIEST_PACKET_NS, 1'b1, real'(phase) + 0.5);
            check_conversion($sformatf("earliest packet, gate %0d.5 ns after the clock", phase),
                             100.0);
        end
    endtask

    task automatic test_charge_outside_gates();
        int dropped;
        $display("charge outside the gates");

        // A packet between the reset sample and the first gate is dropped
        start_frame();
        cycles(8);
        dropped = dropped_packets;
        deliver(100.0);
        expect_equal("packets dropped before the first gate", dropped_packets - dropped, 1);
        cycles(6);
        open_gate(20, 100.0, 100.0, 1'b1);
        check_conversion("packet before the first gate", 100.0);

        // A packet in a shutter is dropped
        start_frame();
        cycles(MIN_SHUTTER + 2);
        open_gate(20, 60.0, 100.0, 1'b0);
        cycles(12);
        dropped = dropped_packets;
        deliver(80.0);
        expect_equal("packets dropped in a shutter", dropped_packets - dropped, 1);
        cycles(10);
        open_gate(20, 60.0, 100.0, 1'b1);
        check_conversion("packet in a shutter", 120.0);

        // A gate already high at the end of the reset sample opens the window at once
        @(negedge clk);
        frame = 1'b1;
        cycles(2);
        frame = 1'b0;
        cycles(40);
        gate = 1'b1;
        convert = 1'b1;
        while (!connect)
            cycles(1);
        while (sample_rst)
            cycles(1);
        cycles(2);
        deliver(70.0);
        cycles(20);
        gate = 1'b0;
        check_conversion("gate high through the reset sample", 70.0);

        // Sixteen windows add up
        start_frame();
        cycles(MIN_SHUTTER + 2);
        for (int index = 0; index < 16; index++) begin
            open_gate(MIN_WINDOW, 14.7, EARLIEST_PACKET_NS, index == 15);
            if (index < 15)
                cycles(MIN_SHUTTER);
        end
        check_conversion("sixteen windows", 16 * 14.7);
    endtask

    task automatic test_frame_during_conversion();
        int idle;
        bit wanted_underflow;
        $display("frame request during a conversion");
        start_frame();
        cycles(MIN_SHUTTER + 2);
        open_gate(20, 150.0, 100.0, 1'b1);
        @(posedge ramp_run);
        cycles(50);
        frame = 1'b1;
        cycles(2);
        frame = 1'b0;
        check_conversion("frame request during a conversion", 150.0);

        // The request is not kept: the channel stays idle
        idle = 0;
        for (int cycle = 0; cycle < 100; cycle++) begin
            cycles(1);
            if (reset && clear && sample_rst && sample_sig && ready)
                idle++;
        end
        expect_equal("idle cycles after the conversion", idle, 100);
        expect_equal("code held after the conversion", int'(code),
                     expected_code(150.0, MIDDLE_WORD, wanted_underflow));
    endtask

    task automatic test_reset_during_conversion();
        $display("reset during a conversion");
        start_frame();
        cycles(MIN_SHUTTER + 2);
        open_gate(20, 150.0, 100.0, 1'b1);
        @(posedge ramp_run);
        cycles(20);
        apply_reset();
        check_idle_outputs("after a reset in a conversion");
        expect_equal("ready after a reset in a conversion", int'(ready), 0);
        expect_equal("code after a reset in a conversion", int'(code), 0);
        convert_charge("first conversion after a reset", 150.0);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        test_reset_and_trim();
        test_code_sweep();
        test_saturation();
        test_underflow();
        test_short_gates();
        test_window_limits();
        test_charge_outside_gates();
        test_frame_during_conversion();
        test_reset_during_conversion();

        $display("sequence checks: %0d", sequence_checks);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // Stop a bench that hangs without printing its figures
    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $display("watchdog: the bench did not finish within %0d cycles", WATCHDOG_CYCLES);
        $fatal(1);
    end

endmodule
