// Saturating conversion counter

module mislope_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    output logic [8:0] count,
    output logic       full
);

    // Keep one extra bit so the synchroniser latency can be taken off a full-scale count
    localparam logic [8:0] LAST = 9'd257;

    assign full = (count == LAST);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (clear)
            count <= '0;
        else if (enable && !full)
            count <= count + 9'd1;
    end

endmodule
