// Mislope control logic

module mislope_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       frame,
    input  logic       gate,
    input  logic       convert,
    input  logic       comp,
    input  logic       trim_load,
    input  logic [4:0] trim_data,
    output logic       clear,
    output logic       reset,
    output logic       reset_fine,
    output logic       connect,
    output logic       connect_fine,
    output logic       sample_rst,
    output logic       sample_sig,
    output logic       precharge,
    output logic       ramp_run,
    output logic [4:0] trim,
    output logic [7:0] code,
    output logic       underflow,
    output logic       ready
);

    localparam logic [4:0] MIDDLE_WORD = 5'd16;

    logic       frame_sync, gate_sync, convert_sync, comp_sync;
    logic [8:0] count;
    logic       count_full, count_clear, count_enable;

    // Synchronise asynchronous inputs
    mislope_sync frame_sync_reg   (.clk, .rst_n, .d(frame),   .q(frame_sync));
    mislope_sync gate_sync_reg    (.clk, .rst_n, .d(gate),    .q(gate_sync));
    mislope_sync convert_sync_reg (.clk, .rst_n, .d(convert), .q(convert_sync));
    mislope_sync comp_sync_reg    (.clk, .rst_n, .d(comp),    .q(comp_sync));

    // Trim word register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= MIDDLE_WORD;
        else if (trim_load)
            trim <= trim_data;
    end

    mislope_counter counter (
        .clk,
        .rst_n,
        .clear  (count_clear),
        .enable (count_enable),
        .count,
        .full   (count_full)
    );

    mislope_sequencer sequencer (
        .clk,
        .rst_n,
        .frame        (frame_sync),
        .gate         (gate_sync),
        .convert      (convert_sync),
        .comp         (comp_sync),
        .count,
        .count_full,
        .count_clear,
        .count_enable,
        .clear,
        .reset,
        .reset_fine,
        .connect,
        .connect_fine,
        .sample_rst,
        .sample_sig,
        .precharge,
        .ramp_run,
        .code,
        .underflow,
        .ready
    );

endmodule
