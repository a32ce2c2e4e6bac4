// Sweep and decision sequencer for the Romvik front end.
// A rising edge of START presets the peak holder for one clock while the oscillator starts, steps the
// capacitor bank as a thermometer code from code 0 to code 23, one code a clock, and raises DONE.
// With DECIDE, a REST sweep and a normal sweep each end in a 9-bit successive approximation of the held
// reading, and DONE comes with AMP, the normal code less the REST code, and LIVE for FLOOR <= AMP < TH.
// START counts only once EN has been high for ten clocks and the sequencer is idle, and EN or RST_N
// going low ends a run without DONE.

`timescale 1ns / 1ps

module romvik_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic        rest,
    input  logic        test,
    input  logic        decide,
    input  logic [8:0]  th,
    input  logic [8:0]  floor_code,
    input  logic        comp,
    output logic        osc_en,
    output logic        hold_rst,
    output logic [22:0] sw,
    output logic        freeze,
    output logic        adc_en,
    output logic        dac_rst,
    output logic [8:0]  dac,
    output logic        done,
    output logic [8:0]  amp,
    output logic        live
);

    localparam int unsigned EnableWait   = 10;
    localparam int unsigned LastCode     = 23;
    localparam int unsigned SettleClocks = 2;

    // START reaches its edge detector two clocks late, as EN reaches the counter, so the count runs the
    // whole EnableWait. A START sampled at the eleventh rising edge of CLK after EN rises is the first
    // that counts, and its run begins at the thirteenth.
    localparam int unsigned WaitCount = EnableWait;

    typedef enum logic [2:0] {
        Idle    = 3'd0,
        Preset  = 3'd1,
        Step    = 3'd2,
        Settle  = 3'd3,
        Convert = 3'd4
    } state_t;

    state_t     state;
    logic [1:0] en_sync;
    logic [3:0] en_count;
    logic       ready;
    logic [3:0] request_first;
    logic [3:0] request_synced;
    logic       start_synced, rest_synced, test_synced, decide_synced;
    logic       start_last;
    logic       start_edge;
    logic [4:0] code;
    logic       deciding;
    logic       second_half;
    logic [8:0] trial;
    logic [8:0] kept;
    logic [8:0] rest_result;

    // EN synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) en_sync <= '0;
        else        en_sync <= {en_sync[0], en};
    end

    // Settling wait after EN
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                     en_count <= '0;
        else if (!en_sync[1])           en_count <= '0;
        else if (en_count != WaitCount) en_count <= en_count + 4'd1;
    end

    assign ready = (en_count == WaitCount) && en_sync[1];

    // START synchroniser
    // REST, TEST and DECIDE pass the same two stages, so a run takes the levels that came with its START.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_first  <= '0;
            request_synced <= '0;
            start_last     <= 1'b0;
        end else begin
            request_first  <= {start, rest, test, decide};
            request_synced <= request_first;
            start_last     <= start_synced;
        end
    end

    assign {start_synced, rest_synced, test_synced, decide_synced} = request_synced;
    assign start_edge = start_synced && !start_last;

    // Successive approximation
    // COMP is decided at the falling edge of CLK and taken at the next rising edge without a synchroniser.
    assign kept = comp ? dac : dac & ~trial;

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        // Idle encodes as zero, so one clear serves reset and abort
        if (!rst_n) begin
            {state, code, sw, osc_en, hold_rst, done, freeze} <= '0;
            {adc_en, dac_rst, dac, trial, deciding, second_half, rest_result, amp} <= '0;
        end else if (!en_sync[1]) begin
            {state, code, sw, osc_en, hold_rst, done, freeze} <= '0;
            {adc_en, dac_rst, dac, trial, deciding, second_half, rest_result, amp} <= '0;
        end else begin
            case (state)
                Idle: begin
                    if (start_edge && ready) begin
                        {done, freeze, amp} <= '0;

                        // DECIDE with REST or TEST would convert a reading that holds no amplitude
                        if (!(decide_synced && (rest_synced || test_synced))) begin
                            state       <= Preset;
                            osc_en      <= !(rest_synced || decide_synced);
                            hold_rst    <= 1'b1;
                            deciding    <= decide_synced;
                            second_half <= 1'b0;
                            adc_en      <= decide_synced;
                            dac_rst     <= decide_synced;
                            dac         <= {9{decide_synced}};
                        end
                    end
                end

                Preset: begin
                    state    <= Step;
                    hold_rst <= 1'b0;
                    code     <= '0;
                end

                Step: begin
                    if (code == LastCode[4:0]) begin
                        if (deciding) state <= Settle;
                        else          state <= Idle;
                        code   <= '0;
                        sw     <= '0;
                        osc_en <= 1'b0;
                        freeze <= 1'b1;
                        done   <= !deciding;
                    end else begin
                        code <= code + 5'd1;
                        sw   <= {sw[21:0], 1'b1};
                    end
                end

                // The array's top plate stays on the reference while the holder's FREEZE step settles
                Settle: begin
                    if (code == SettleClocks[4:0] - 5'd1) begin
                        state   <= Convert;
                        code    <= '0;
                        dac_rst <= 1'b0;
                        dac     <= 9'b1_0000_0000;
                        trial   <= 9'b1_0000_0000;
                    end else begin
                        code <= code + 5'd1;
                    end
                end

                Convert: begin
                    if (!trial[0]) begin
                        dac   <= kept | (trial >> 1);
                        trial <= trial >> 1;
                    end else if (!second_half) begin
                        rest_result <= kept;
                        second_half <= 1'b1;
                        state       <= Preset;
                        osc_en      <= 1'b1;
                        hold_rst    <= 1'b1;
                        freeze      <= 1'b0;
                        dac_rst     <= 1'b1;
                        dac         <= '1;
                        trial       <= '0;
                    end else begin
                        state   <= Idle;
                        done    <= 1'b1;
                        amp     <= (kept > rest_result) ? kept - rest_result : '0;
                        adc_en  <= 1'b0;
                        dac     <= '0;
                        trial   <= '0;
                    end
                end

                default: state <= Idle;
            endcase
        end
    end

    // TH and FLOOR may change after the run, so LIVE follows them while the result is held
    assign live = done && deciding && (floor_code <= amp) && (amp < th);

endmodule
