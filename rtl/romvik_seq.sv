// Sweep sequencer for the Romvik front end.
// An accepted START presets the peak holder for one clock while the oscillator starts, then steps the
// capacitor bank as a thermometer code from code 0 to code 23, one code a clock, and raises DONE.
// START counts only once EN has been high for ten clocks and no sweep is running, and EN or RST_N going
// low ends a sweep without DONE, so that a reading never comes from a front end that was not powered.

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

    // EN synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) en_sync <= '0;
        else        en_sync <= {en_sync[0], en};
    end

    // Settling wait after EN
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                     en_count <= '0;
        else if (!en_sync[1])           en_count <= '0;
        else if (en_count != EnableWait) en_count <= en_count + 4'd1;
    end

    assign ready = (en_count == EnableWait) && en_sync[1];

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
                    if (start && ready) begin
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
