// d_cosim wrapper: three boards (fake coil, live coil, calibration resistor), one sequencer each.
// d_cosim maps the first node of each list to the most significant bit of the first port, so the
// vectors are packed in the order that the bench lists its nodes. The Icarus shim carries at most
// 32 bits a port and hangs on a wider one, so each board's outputs leave in two ports.
`timescale 1ns / 1ps

module romvik_seq_cosim #(
    parameter int unsigned TH_NUM    = 53,
    parameter int unsigned FLOOR_NUM = 32
) (
    input  logic [9:0]  controls,
    output logic [24:0] sweep_fake,
    output logic [22:0] result_fake,
    output logic [24:0] sweep_live,
    output logic [22:0] result_live,
    output logic [24:0] sweep_cal,
    output logic [22:0] result_cal
);

    localparam int Boards = 3;
    localparam int Fake   = 0;
    localparam int Live   = 1;
    localparam int Cal    = 2;

    logic       clk, rst_n, en, start, rest, test, decide;
    logic [2:0] comp_listed;

    assign {clk, rst_n, en, start, rest, test, decide, comp_listed} = controls;

    // Thresholds from the calibration board
    // The CPU sets TH and FLOOR from the calibration reading after production test, so the
    // calibration board's own are zero.
    function automatic logic [8:0] scaled(input logic [8:0] reading, input int unsigned numerator);
        int unsigned product;
        product = (reading * numerator + 32) >> 6;
        return product > 511 ? 9'd511 : product[8:0];
    endfunction

    logic [8:0]  amp_cal;
    logic [47:0] listed      [Boards];
    logic [8:0]  th_board    [Boards];
    logic [8:0]  floor_board [Boards];

    assign th_board[Fake]    = scaled(amp_cal, TH_NUM);
    assign th_board[Live]    = th_board[Fake];
    assign th_board[Cal]     = '0;
    assign floor_board[Fake] = scaled(amp_cal, FLOOR_NUM);
    assign floor_board[Live] = floor_board[Fake];
    assign floor_board[Cal]  = '0;

    // Boards
    for (genvar board = 0; board < Boards; board++) begin : boards
        logic        osc_en, hold_rst, freeze, adc_en, dac_rst, done, live;
        logic [22:0] sw, sw_listed;
        logic [8:0]  dac, amp, dac_listed, amp_listed;

        romvik_seq sequencer (
            .clk        (clk),
            .rst_n      (rst_n),
            .en         (en),
            .start      (start),
            .rest       (rest),
            .test       (test),
            .decide     (decide),
            .th         (th_board[board]),
            .floor_code (floor_board[board]),
            .comp       (comp_listed[2 - board]),
            .osc_en     (osc_en),
            .hold_rst   (hold_rst),
            .sw         (sw),
            .freeze     (freeze),
            .adc_en     (adc_en),
            .dac_rst    (dac_rst),
            .dac        (dac),
            .done       (done),
            .amp        (amp),
            .live       (live)
        );

        // sw0, dac0 and amp0 are listed first
        always_comb begin
            for (int index = 0; index < 23; index++) sw_listed[22 - index] = sw[index];
            for (int index = 0; index < 9; index++) begin
                dac_listed[8 - index] = dac[index];
                amp_listed[8 - index] = amp[index];
            end
        end

        assign listed[board] = {osc_en, hold_rst, sw_listed, freeze, adc_en, dac_rst, dac_listed, done, live, amp_listed};
    end

    assign amp_cal = boards[Cal].amp;
    assign {sweep_fake, result_fake} = listed[Fake];
    assign {sweep_live, result_live} = listed[Live];
    assign {sweep_cal, result_cal}   = listed[Cal];

endmodule
