// Mislope logic reset test

`timescale 1ns / 1ps

module mislope_reset_tb;

    localparam real CLOCK_PERIOD_NS = 10.0;
    localparam int  OUTPUT_BITS     = 24;
    localparam int  READY_CYCLES    = 400;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       frame = 1'bx;
    logic       gate = 1'bx;
    logic       convert = 1'bx;
    logic       comp = 1'bx;
    logic       trim_load = 1'bx;
    logic [4:0] trim_data = 5'bx;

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

    always #(CLOCK_PERIOD_NS / 2.0) if (clock_on) clk = ~clk;

    wire [OUTPUT_BITS-1:0] outputs = {clear, reset, reset_fine, connect, connect_fine, sample_rst,
                                      sample_sig, precharge, ramp_run, trim, code, underflow,
                                      ready};

    function automatic string output_name(input int bit_index);
        if (bit_index >= 15)
            case (bit_index)
                23: return "clear";
                22: return "reset";
                21: return "reset_fine";
                20: return "connect";
                19: return "connect_fine";
                18: return "sample_rst";
                17: return "sample_sig";
                16: return "precharge";
                default: return "ramp_run";
            endcase
        if (bit_index >= 10)
            return $sformatf("trim[%0d]", bit_index - 10);
        if (bit_index >= 2)
            return $sformatf("code[%0d]", bit_index - 2);
        return (bit_index == 1) ? "underflow" : "ready";
    endfunction

    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int samples = 0;

    // Record every output bit that is not 0 or 1
    task automatic sample_outputs(input string when);
        samples++;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown_seen[index])
                    $display("unknown %s (%b) %s, at %0t", output_name(index), outputs[index],
                             when, $realtime);
                unknown_seen[index] = 1'b1;
            end
    endtask

    task automatic sample_cycles(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            sample_outputs(when);
        end
    endtask

    // Comparator that rises a fixed time after the ramp starts
    always @(posedge ramp_run) comp <= #(500.0) 1'b1;
    always @(negedge ramp_run) comp <= #(10.0) 1'b0;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Assert reset after time zero, so that the flip-flops see its edge
        $display("asynchronous reset with no clock and unknown inputs");
        #1;
        rst_n = 1'b0;
        #1;
        sample_outputs("in reset before the first clock");

        $display("reset with the clock running and unknown inputs");
        clock_on = 1'b1;
        sample_cycles(5, "in reset with the clock running");

        $display("release with idle inputs");
        frame = 1'b0;
        gate = 1'b0;
        convert = 1'b0;
        comp = 1'b0;
        trim_load = 1'b0;
        trim_data = 5'd0;
        sample_cycles(2, "in reset with idle inputs");
        rst_n = 1'b1;
        sample_cycles(20, "after reset");

        $display("one frame after reset");
        frame = 1'b1;
        sample_cycles(2, "at the frame request");
        frame = 1'b0;
        sample_cycles(80, "in the frame");
        gate = 1'b1;
        convert = 1'b1;
        sample_cycles(20, "in the window");
        gate = 1'b0;
        for (int cycle = 0; cycle < READY_CYCLES && !ready; cycle++)
            sample_cycles(1, "in the conversion");
        convert = 1'b0;
        if (!ready)
            $fatal(1, "the conversion did not finish within %0d cycles", READY_CYCLES);
        sample_cycles(10, "after the conversion");

        $display("reset in a conversion");
        frame = 1'b1;
        sample_cycles(2, "at the second frame request");
        frame = 1'b0;
        sample_cycles(80, "in the second frame");
        gate = 1'b1;
        convert = 1'b1;
        sample_cycles(20, "in the second window");
        gate = 1'b0;
        for (int cycle = 0; cycle < 20 && !ramp_run; cycle++)
            sample_cycles(1, "in the second hold");
        if (!ramp_run)
            $fatal(1, "the second conversion did not start");
        sample_cycles(10, "in the second conversion");
        rst_n = 1'b0;
        #1;
        sample_outputs("at a reset in the conversion");
        sample_cycles(3, "in the second reset");
        convert = 1'b0;
        rst_n = 1'b1;
        sample_cycles(20, "after the second reset");

        $display("samples checked: %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
