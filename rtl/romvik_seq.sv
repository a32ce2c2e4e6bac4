// Sweep sequencer for the Romvik front end.
// A rising edge of START presets the peak holder for one clock while the oscillator starts, then steps
// the capacitor bank as a thermometer code from code 0 to code 23, one code a clock, and raises DONE.
// An edge counts only once EN has been high for ten clocks and no sweep is running, and is dropped
// otherwise, so a START held high runs one sweep. EN or RST_N going low ends a sweep without DONE.

`timescale 1ns / 1ps

module romvik_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic        rest,
    output logic        osc_en,
    output logic        hold_rst,
    output logic [22:0] sw,
    output logic        done
);

    localparam int unsigned EnableWait = 10;
    localparam int unsigned LastCode   = 23;

    // The count starts behind the two synchroniser stages, so it ends two clocks short of EnableWait.
    // A START sampled at the eleventh rising edge of CLK after EN rises then counts, the first one
    // after ten full clocks.
    localparam int unsigned WaitCount  = EnableWait - 2;

    typedef enum logic [1:0] {
        Idle   = 2'd0,
        Preset = 2'd1,
        Step   = 2'd2
    } state_t;

    state_t     state;
    logic [1:0] en_sync;
    logic [3:0] en_count;
    logic [4:0] code;
    logic       ready;
    logic       start_last;
    logic       start_edge;

    // EN synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) en_sync <= '0;
        else        en_sync <= {en_sync[0], en};
    end

    // Settling wait after EN
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                    en_count <= '0;
        else if (!en_sync[1])          en_count <= '0;
        else if (en_count != WaitCount) en_count <= en_count + 4'd1;
    end

    assign ready = (en_count == WaitCount) && en_sync[1];

    // START edge
    // START has no synchroniser, so it must meet setup and hold to CLK.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_last <= 1'b0;
        else        start_last <= start;
    end

    assign start_edge = start && !start_last;

    // Sweep
    always_ff @(posedge clk or negedge rst_n) begin
        // Idle encodes as zero, so one clear serves reset and abort
        if (!rst_n) begin
            {state, code, sw, osc_en, hold_rst, done} <= '0;
        end else if (!en_sync[1]) begin
            {state, code, sw, osc_en, hold_rst, done} <= '0;
        end else begin
            case (state)
                Idle: begin
                    if (start_edge && ready) begin
                        state    <= Preset;
                        osc_en   <= !rest;
                        hold_rst <= 1'b1;
                        done     <= 1'b0;
                    end
                end

                Preset: begin
                    state    <= Step;
                    hold_rst <= 1'b0;
                    code     <= '0;
                end

                Step: begin
                    if (code == LastCode[4:0]) begin
                        state  <= Idle;
                        code   <= '0;
                        sw     <= '0;
                        osc_en <= 1'b0;
                        done   <= 1'b1;
                    end else begin
                        code <= code + 5'd1;
                        sw   <= {sw[21:0], 1'b1};
                    end
                end

                default: state <= Idle;
            endcase
        end
    end

endmodule
