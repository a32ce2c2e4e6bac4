// d_cosim wrapper: one input vector and one output vector.
// d_cosim maps the first node of each list to the most significant bit, so the
// vectors are packed in the order that the bench lists its nodes.
`timescale 1ns / 1ps

module romvik_seq_cosim (
    input  logic [4:0]  controls,
    output logic [25:0] status
);

    logic        clk, rst_n, en, start, rest;
    logic        osc_en, hold_rst, done;
    logic [22:0] sw;
    logic [22:0] sw_listed;

    assign {clk, rst_n, en, start, rest} = controls;

    // sw0 is listed first
    always_comb begin
        for (int bit_index = 0; bit_index < 23; bit_index++) begin
            sw_listed[22 - bit_index] = sw[bit_index];
        end
    end

    assign status = {osc_en, hold_rst, sw_listed, done};

    romvik_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .start    (start),
        .rest     (rest),
        .osc_en   (osc_en),
        .hold_rst (hold_rst),
        .sw       (sw),
        .done     (done)
    );

endmodule
