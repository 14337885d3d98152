// Frame sequencer

module mislope_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       frame,
    input  logic       gate,
    input  logic       convert,
    input  logic       comp,
    input  logic [8:0] count,
    input  logic       count_full,
    output logic       count_clear,
    output logic       count_enable,
    output logic       clear,
    output logic       reset,
    output logic       reset_fine,
    output logic       connect,
    output logic       connect_fine,
    output logic       sample_rst,
    output logic       sample_sig,
    output logic       precharge,
    output logic       ramp_run,
    output logic [7:0] code,
    output logic       underflow,
    output logic       ready
);

    // Step lengths in clock cycles, switching steps included
    localparam int RECHARGE_CYCLES = 2;
    localparam int CLEAR_CYCLES    = 20;
    localparam int CONNECT_CYCLES  = 40;
    localparam int SAMPLE_CYCLES   = 5;
    localparam int MIN_WINDOW      = 15;
    localparam int MIN_SHUTTER     = 10;
    localparam int FINE_DELAY      = 2;
    localparam int HOLD_CYCLES     = 10;  // comparator settles on the pedestal at 85 C
    localparam int SYNC_LATENCY    = 2;

    // Steps at which a window or shutter has finished opening its switches
    localparam int SWITCHED = FINE_DELAY + 1;

    typedef enum logic [3:0] {
        IDLE,
        RECHARGE,
        CLEARING,
        CONNECTING,
        RESET_SAMPLE,
        WINDOW,
        SHUTTER,
        HOLD,
        CONVERT
    } state_t;

    state_t     state, state_next;
    logic [7:0] step, step_next;

    typedef struct packed {
        logic clear;
        logic reset;
        logic reset_fine;
        logic connect;
        logic connect_fine;
        logic sample_rst;
        logic sample_sig;
        logic precharge;
        logic ramp_run;
    } switches_t;

    // Switch pattern after reset and between frames
    // The pattern is positional, in field order, because Icarus 13 reads no member names in it.
    localparam switches_t IDLE_SWITCHES = '{
        1'b1,   // clear
        1'b1,   // reset
        1'b1,   // reset_fine
        1'b0,   // connect
        1'b0,   // connect_fine
        1'b1,   // sample_rst
        1'b1,   // sample_sig
        1'b1,   // precharge
        1'b0    // ramp_run
    };

    switches_t switches, switches_next;

    logic       crossed;
    logic       early;
    logic [7:0] code_raw;

    // Check the pedestal on the first synchronised sample
    // No ramp cycle is blanked, because the pedestal arrives with the hold and the comparator
    // has fallen on it before the ramp starts.
    assign crossed  = (comp && count >= 9'(SYNC_LATENCY)) || count_full;
    assign early    = comp && count == 9'(SYNC_LATENCY);
    assign code_raw = count_full ? 8'd255 : 8'(count - 9'(SYNC_LATENCY));

    // Next state
    always_comb begin
        state_next = state;
        step_next  = (step == 8'hff) ? step : step + 8'd1;

        unique case (state)
            IDLE:
                if (frame) begin
                    state_next = RECHARGE;
                    step_next  = '0;
                end
            RECHARGE:
                if (step == 8'(RECHARGE_CYCLES - 1)) begin
                    state_next = CLEARING;
                    step_next  = '0;
                end
            CLEARING:
                if (step == 8'(CLEAR_CYCLES - 1)) begin
                    state_next = CONNECTING;
                    step_next  = '0;
                end
            CONNECTING:
                if (step == 8'(CONNECT_CYCLES - 1)) begin
                    state_next = RESET_SAMPLE;
                    step_next  = '0;
                end
            RESET_SAMPLE:
                if (step == 8'(SAMPLE_CYCLES - 1)) begin
                    // Charge before the first gate is dropped by a shutter
                    if (gate) begin
                        state_next = WINDOW;
                        step_next  = 8'(SWITCHED);
                    end else begin
                        state_next = SHUTTER;
                        step_next  = '0;
                    end
                end
            WINDOW:
                if (!gate && step >= 8'(MIN_WINDOW - 1)) begin
                    if (convert)
                        state_next = HOLD;
                    else
                        state_next = SHUTTER;
                    step_next  = '0;
                end
            SHUTTER:
                if (gate && step >= 8'(MIN_SHUTTER - 1)) begin
                    state_next = WINDOW;
                    step_next  = '0;
                end
            HOLD:
                if (step == 8'(HOLD_CYCLES - 1)) begin
                    state_next = CONVERT;
                    step_next  = '0;
                end
            CONVERT:
                if (crossed) begin
                    state_next = IDLE;
                    step_next  = '0;
                end
            default: begin
                state_next = IDLE;
                step_next  = '0;
            end
        endcase
    end

    // Switch pattern for the next state and step
    always_comb begin
        switches_next = IDLE_SWITCHES;

        unique case (state_next)
            RECHARGE: begin
                switches_next.reset      = 1'b0;
                switches_next.reset_fine = 1'b0;
                switches_next.sample_rst = 1'b0;
                switches_next.sample_sig = 1'b0;
            end
            CLEARING: ;
            CONNECTING: begin
                switches_next.reset        = 1'b0;
                switches_next.reset_fine   = (step_next < 8'(FINE_DELAY));
                switches_next.clear        = (step_next < 8'(SWITCHED));
                switches_next.connect      = (step_next > 8'(SWITCHED));
                switches_next.connect_fine = (step_next > 8'(SWITCHED));
            end
            RESET_SAMPLE: begin
                switches_next.reset        = 1'b0;
                switches_next.reset_fine   = 1'b0;
                switches_next.clear        = 1'b0;
                switches_next.connect      = 1'b1;
                switches_next.connect_fine = 1'b1;
                switches_next.sample_rst   = (step_next < 8'(SAMPLE_CYCLES - 1));
            end
            // c_sig reconnects with cf, at the level that it held, so the loop need not drag it
            WINDOW: begin
                switches_next.reset        = 1'b0;
                switches_next.reset_fine   = (step_next < 8'(FINE_DELAY));
                switches_next.clear        = 1'b0;
                switches_next.connect      = (step_next >= 8'(SWITCHED));
                switches_next.connect_fine = (step_next >= 8'(SWITCHED));
                switches_next.sample_rst   = 1'b0;
                switches_next.sample_sig   = (step_next >= 8'(SWITCHED));
            end
            // c_sig holds through the shutter. It opens one step after connect_fine, because
            // connect_fine alone rings with the bare output and leaves charge on cf, and the kick
            // of its own opening must not reach cf while connect_fine opens.
            SHUTTER: begin
                switches_next.reset        = (step_next > 8'(1 + FINE_DELAY));
                switches_next.reset_fine   = (step_next > 8'(1 + FINE_DELAY));
                switches_next.clear        = 1'b0;
                switches_next.connect      = (step_next < 8'd1);
                switches_next.connect_fine = (step_next < 8'(1 + FINE_DELAY));
                switches_next.sample_rst   = 1'b0;
                switches_next.sample_sig   = (step_next < 8'(2 + FINE_DELAY));
            end
            HOLD: begin
                switches_next.sample_rst   = 1'b0;
                switches_next.sample_sig   = 1'b0;
                switches_next.connect      = (step_next < 8'd1);
                switches_next.connect_fine = (step_next < 8'(1 + FINE_DELAY));
                switches_next.reset        = (step_next > 8'(1 + FINE_DELAY));
                switches_next.reset_fine   = (step_next > 8'(1 + FINE_DELAY));
                switches_next.clear        = (step_next > 8'(1 + FINE_DELAY));
                switches_next.precharge    = (step_next < 8'(HOLD_CYCLES - 1));
            end
            CONVERT: begin
                switches_next.sample_rst = 1'b0;
                switches_next.sample_sig = 1'b0;
                switches_next.precharge  = 1'b0;
                switches_next.ramp_run   = 1'b1;
            end
            default: ;
        endcase
    end

    // State and switch registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            step     <= '0;
            switches <= IDLE_SWITCHES;
        end else begin
            state    <= state_next;
            step     <= step_next;
            switches <= switches_next;
        end
    end

    // Result registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= '0;
            underflow <= 1'b0;
            ready     <= 1'b0;
        end else if (state == IDLE && frame) begin
            ready <= 1'b0;
        end else if (state == CONVERT && crossed) begin
            // A comparator already high when the ramp started means an underflow
            underflow <= early;
            code      <= early ? 8'd0 : code_raw;
            ready     <= 1'b1;
        end
    end

    assign count_clear  = (state != CONVERT);
    assign count_enable = (state == CONVERT);

    assign clear        = switches.clear;
    assign reset        = switches.reset;
    assign reset_fine   = switches.reset_fine;
    assign connect      = switches.connect;
    assign connect_fine = switches.connect_fine;
    assign sample_rst   = switches.sample_rst;
    assign sample_sig   = switches.sample_sig;
    assign precharge    = switches.precharge;
    assign ramp_run     = switches.ramp_run;

endmodule
