// Self-checking bench of the sequencer driving the real-number model of the channel
`timescale 1ns / 1ps

module romvik_seq_tb;

    localparam int  Codes          = 24;
    localparam int  Settled        = 16;
    localparam int  StartLatency   = 3;
    localparam int  MaxAbort       = 3;
    localparam int  CutCode        = 10;
    localparam int  SettleClocks   = 2;
    localparam int  Bits           = 9;
    localparam int  DecisionClocks = 72;
    localparam int  CutTrials      = 4;
    localparam real ReadDelay      = 2000.0;
    localparam real MinStep        = 0.025;
    localparam real Watchdog       = 6.0e6;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en;
    logic        start;
    logic        rest;
    logic        test;
    logic        decide;
    logic [8:0]  th;
    logic [8:0]  floor_code;
    wire         comp;
    logic        osc_en;
    logic        hold_rst;
    logic [22:0] sw;
    logic        freeze;
    logic        adc_en;
    logic        dac_rst;
    logic [8:0]  dac;
    logic        done;
    logic [8:0]  amp;
    logic        live;
    real         vpeak_fake;
    real         vpeak_live;

    int  failures = 0;
    int  reads = 0;
    real fake_read;
    real live_read;

    always #500 clk = !clk;

    romvik_seq sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .start      (start),
        .rest       (rest),
        .test       (test),
        .decide     (decide),
        .th         (th),
        .floor_code (floor_code),
        .comp       (comp),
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

    // The sequencer converts the fake board's reading
    romvik_model #(
        .RP_OHM (1800.0),
        .L_H    (6.37e-6),
        .C_F    (39.8e-12)
    ) fake (
        .clk      (clk),
        .en       (en),
        .test     (1'b0),
        .tsel     (1'b0),
        .osc_en   (osc_en),
        .hold_rst (hold_rst),
        .freeze   (freeze),
        .sw       (sw),
        .adc_en   (adc_en),
        .dac_rst  (dac_rst),
        .dac      (dac),
        .vpeak    (vpeak_fake),
        .comp     (comp)
    );

    romvik_model #(
        .RP_OHM (1620.0),
        .L_H    (6.37e-6),
        .C_F    (39.8e-12)
    ) live_coil (
        .clk      (clk),
        .en       (en),
        .test     (1'b0),
        .tsel     (1'b0),
        .osc_en   (osc_en),
        .hold_rst (hold_rst),
        .freeze   (freeze),
        .sw       (sw),
        .adc_en   (adc_en),
        .dac_rst  (dac_rst),
        .dac      (dac),
        .vpeak    (vpeak_live),
        .comp     ()
    );

    // Outputs of one sequencer
    typedef struct packed {
        logic        osc_en;
        logic        hold_rst;
        logic [22:0] sw;
        logic        freeze;
        logic        adc_en;
        logic        dac_rst;
        logic [8:0]  dac;
        logic        done;
        logic [8:0]  amp;
        logic        live;
    } outputs_t;

    // Board outputs of the wrapper, sw0, dac0 and amp0 listed first
    function automatic outputs_t board_outputs(input logic [143:0] status, input int board);
        logic [47:0] listed;
        logic [22:0] bits;
        logic [8:0]  code, result;
        listed = status[143 - 48 * board -: 48];
        for (int index = 0; index < 23; index++) bits[index] = listed[45 - index];
        for (int index = 0; index < 9; index++) begin
            code[index]   = listed[19 - index];
            result[index] = listed[8 - index];
        end
        return {listed[47:46], bits, listed[22:20], code, listed[10], result, listed[9]};
    endfunction

    // Three boards in the co-simulation wrapper: fake coil, live coil, and a 1.70 kOhm resistor
    // The calibration board's coil has so large an inductance and so small a capacitance that its
    // impedance is the resistor alone. TH and FLOOR come from its AMP by the wrapper's calibration rule.
    localparam int Fake = 0;
    localparam int Live = 1;
    localparam int Cal  = 2;

    logic [143:0] trio_status;

    romvik_seq_cosim trio_sequencers (
        .controls    ({clk, rst_n, en, start, rest, test, decide, trio[Fake].comp, trio[Live].comp, trio[Cal].comp}),
        .sweep_fake  (trio_status[143:119]),
        .result_fake (trio_status[118:96]),
        .sweep_live  (trio_status[95:71]),
        .result_live (trio_status[70:48]),
        .sweep_cal   (trio_status[47:23]),
        .result_cal  (trio_status[22:0])
    );

    for (genvar board = 0; board < 3; board++) begin : trio
        outputs_t outputs;
        logic     comp;
        real      vpeak;

        assign outputs = board_outputs(trio_status, board);

        romvik_model #(
            .RP_OHM (board == Fake ? 1800.0 : board == Live ? 1620.0 : 1700.0),
            .L_H    (board == Cal ? 1.0 : 6.37e-6),
            .C_F    (board == Cal ? 1e-18 : 39.8e-12)
        ) model (
            .clk      (clk),
            .en       (en),
            .test     (1'b0),
            .tsel     (1'b0),
            .osc_en   (outputs.osc_en),
            .hold_rst (outputs.hold_rst),
            .freeze   (outputs.freeze),
            .sw       (outputs.sw),
            .adc_en   (outputs.adc_en),
            .dac_rst  (outputs.dac_rst),
            .dac      (outputs.dac),
            .vpeak    (vpeak),
            .comp     (comp)
        );
    end

    // Reporting
    task automatic fail(input string what);
        failures++;
        $display("FAIL %0d ns, %s", $time, what);
    endtask

    function automatic outputs_t seen();
        return {osc_en, hold_rst, sw, freeze, adc_en, dac_rst, dac, done, amp, live};
    endfunction

    function automatic string show(input outputs_t outputs);
        return $sformatf("OSC_EN %b HOLD_RST %b SW %h FREEZE %b ADC_EN %b DAC_RST %b D %b DONE %b AMP %0d LIVE %b",
                         outputs.osc_en, outputs.hold_rst, outputs.sw, outputs.freeze, outputs.adc_en,
                         outputs.dac_rst, outputs.dac, outputs.done, outputs.amp, outputs.live);
    endfunction

    function automatic string outputs_seen();
        return show(seen());
    endfunction

    function automatic logic [22:0] thermometer(input int code);
        return (23'd1 << code) - 23'd1;
    endfunction

    // Outputs of a plain sweep: FREEZE follows DONE and the conversion's outputs stay low
    function automatic outputs_t sweep_outputs(input logic osc, input logic hold, input logic [22:0] bits,
                                               input logic finished);
        outputs_t outputs = '0;
        outputs.osc_en   = osc;
        outputs.hold_rst = hold;
        outputs.sw       = bits;
        outputs.freeze   = finished;
        outputs.done     = finished;
        return outputs;
    endfunction

    // Outputs of a decision run before its result: the array on the reference, the comparator on
    function automatic outputs_t decision_outputs(input logic osc, input logic hold, input logic [22:0] bits,
                                                  input logic frozen);
        outputs_t outputs = sweep_outputs(osc, hold, bits, 1'b0);
        outputs.freeze  = frozen;
        outputs.adc_en  = 1'b1;
        outputs.dac_rst = 1'b1;
        outputs.dac     = '1;
        return outputs;
    endfunction

    function automatic outputs_t result_outputs(input logic [8:0] result, input logic alive);
        outputs_t outputs = sweep_outputs(1'b0, 1'b0, '0, 1'b1);
        outputs.amp  = result;
        outputs.live = alive;
        return outputs;
    endfunction

    function automatic bit outputs_are(input logic osc, input logic hold, input logic [22:0] bits,
                                       input logic finished);
        return seen() === sweep_outputs(osc, hold, bits, finished);
    endfunction

    // The boards share every control with the sequencer, so their timing is its timing, and the
    // fake board converts what the sequencer converts
    function automatic bit boards_follow();
        outputs_t reference = seen();
        outputs_t board;
        bit       same = 1'b1;
        for (int index = 0; index < 3; index++) begin
            board = board_outputs(trio_status, index);
            if (index != Fake) begin
                board.dac = reference.dac;
                board.amp = reference.amp;
            end
            board.live = reference.live;
            same &= board === reference;
        end
        return same;
    endfunction

    // SW is a thermometer code at every period
    bit sw_was_bad = 1'b0;

    always @(negedge clk) begin
        bit bad;
        bad = $isunknown(sw) || ((sw & (sw + 23'd1)) != 23'd0);
        if (bad && !sw_was_bad) fail($sformatf("SW %h is not a thermometer code", sw));
        sw_was_bad = bad;
    end

    // COMP as the sequencer takes it
    logic comp_taken;

    always @(posedge clk) comp_taken = comp;

    // Reading 2 us after DONE
    always @(posedge done) begin
        #(ReadDelay);
        fake_read = vpeak_fake;
        live_read = vpeak_live;
        reads++;
    end

    // Step helpers, called at a falling clock edge
    task automatic expect_idle(input int periods, input logic finished, input string name);
        bit failed = 1'b0;
        repeat (periods) begin
            @(negedge clk);
            if (!failed && !outputs_are(1'b0, 1'b0, '0, finished)) begin
                fail($sformatf("%s: %s, expected idle with DONE %b", name, outputs_seen(), finished));
                failed = 1'b1;
            end
        end
    endtask

    task automatic expect_result(input int periods, input logic [8:0] result, input logic alive,
                                 input string name);
        bit failed = 1'b0;
        repeat (periods) begin
            @(negedge clk);
            if (!failed && seen() !== result_outputs(result, alive)) begin
                fail($sformatf("%s: %s, expected DONE with AMP %0d LIVE %b", name, outputs_seen(), result, alive));
                failed = 1'b1;
            end
        end
    endtask

    task automatic pulse_start;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // The run is looked for from the period after the edge that sampled START. START passes two
    // synchroniser stages, so the preset comes StartLatency periods later.
    task automatic wait_latency(input string name);
        for (int period = 1; period < StartLatency; period++) begin
            if (osc_en !== 1'b0 || hold_rst !== 1'b0 || sw !== '0 || adc_en !== 1'b0)
                fail($sformatf("%s, before the preset: %s, expected OSC_EN 0 HOLD_RST 0 SW 0 ADC_EN 0",
                               name, outputs_seen()));
            @(negedge clk);
        end
    endtask

    task automatic check_sweep(input logic rest_level, input string name);
        logic osc = !rest_level;

        wait_latency(name);
        if (!outputs_are(osc, 1'b1, '0, 1'b0)) begin
            fail($sformatf("%s, preset: %s, expected OSC_EN %b HOLD_RST 1 SW 0 DONE 0",
                           name, outputs_seen(), osc));
            return;
        end

        for (int code = 0; code < Codes; code++) begin
            @(negedge clk);
            if (!outputs_are(osc, 1'b0, thermometer(code), 1'b0)) begin
                fail($sformatf("%s, code %0d: %s, expected OSC_EN %b HOLD_RST 0 SW %h DONE 0",
                               name, code, outputs_seen(), osc, thermometer(code)));
                return;
            end
        end

        @(negedge clk);
        if (!outputs_are(1'b0, 1'b0, '0, 1'b1))
            fail($sformatf("%s, after code 23: %s, expected DONE 1 alone", name, outputs_seen()));
    endtask

    // Decision run: REST sweep, conversion, normal sweep, conversion, DONE
    logic [8:0] codes [2];
    real        readings_fake [2];
    real        readings_board [3][2];
    logic [8:0] run_amp;
    logic       run_live;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real lsb_of(input real volts);
        return (volts - fake.dac_floor_v) / fake.dac_lsb_v;
    endfunction

    task automatic check_decision(input string name);
        outputs_t   expected;
        logic [8:0] kept;
        int         clocks = 0;
        bit         boards_failed = 1'b0;
        string      step;

        wait_latency(name);

        for (int half = 0; half < 2; half++) begin
            // sweep
            for (int period = 0; period <= Codes; period++) begin
                if (period == 0) begin
                    expected = decision_outputs(half == 1, 1'b1, '0, 1'b0);
                    step = "preset";
                end else begin
                    expected = decision_outputs(half == 1, 1'b0, thermometer(period - 1), 1'b0);
                    step = $sformatf("code %0d", period - 1);
                end
                if (seen() !== expected) begin
                    fail($sformatf("%s, %s sweep, %s: %s, expected %s", name, half ? "normal" : "REST", step,
                                   outputs_seen(), show(expected)));
                    return;
                end
                if (!boards_failed && !boards_follow()) begin
                    fail($sformatf("%s: the wrapper's boards part from the sequencer", name));
                    boards_failed = 1'b1;
                end
                @(negedge clk);
                clocks++;
            end

            // FREEZE step settling
            for (int period = 0; period < SettleClocks; period++) begin
                expected = decision_outputs(1'b0, 1'b0, '0, 1'b1);
                if (seen() !== expected) begin
                    fail($sformatf("%s, conversion %0d, settling period %0d: %s, expected %s", name, half + 1,
                                   period, outputs_seen(), show(expected)));
                    return;
                end
                @(negedge clk);
                clocks++;
            end

            // trials, MSB first, each bit kept as COMP says
            kept = '0;
            for (int bit_index = Bits - 1; bit_index >= 0; bit_index--) begin
                expected = decision_outputs(1'b0, 1'b0, '0, 1'b1);
                expected.dac_rst = 1'b0;
                expected.dac = kept | (9'd1 << bit_index);
                if (seen() !== expected) begin
                    fail($sformatf("%s, conversion %0d, trial of bit %0d: %s, expected %s", name, half + 1,
                                   bit_index, outputs_seen(), show(expected)));
                    return;
                end
                if (!boards_failed && !boards_follow()) begin
                    fail($sformatf("%s: the wrapper's boards part from the sequencer", name));
                    boards_failed = 1'b1;
                end
                if (bit_index == Bits - 1) begin
                    readings_fake[half] = vpeak_fake;
                    readings_board[Fake][half] = trio[Fake].vpeak;
                    readings_board[Live][half] = trio[Live].vpeak;
                    readings_board[Cal][half] = trio[Cal].vpeak;
                end
                @(negedge clk);
                clocks++;
                if (comp_taken !== 1'b0 && comp_taken !== 1'b1) begin
                    fail($sformatf("%s, conversion %0d: COMP %b at the decision of bit %0d", name, half + 1,
                                   comp_taken, bit_index));
                    return;
                end
                kept[bit_index] = comp_taken;
            end
            codes[half] = kept;

            // the code against the held reading
            if (magnitude(kept + 0.5 - lsb_of(readings_fake[half])) > 1.0)
                fail($sformatf("%s, conversion %0d: code %0d for %.2f LSB held", name, half + 1, kept,
                               lsb_of(readings_fake[half])));
        end

        run_amp  = codes[1] > codes[0] ? codes[1] - codes[0] : '0;
        run_live = floor_code <= run_amp && run_amp < th;
        if (seen() !== result_outputs(run_amp, run_live))
            fail($sformatf("%s, result: %s, expected %s", name, outputs_seen(),
                           show(result_outputs(run_amp, run_live))));
        if (clocks != DecisionClocks)
            fail($sformatf("%s: DONE %0d clocks after the preset, expected %0d", name, clocks, DecisionClocks));
    endtask

    // The three boards' results against their own readings and the calibration rule
    task automatic check_boards(input string name);
        outputs_t board;
        int       results [3];
        logic     lives [3];
        logic     alive;
        int       th_board;
        int       floor_board;
        real      held;

        for (int index = 0; index < 3; index++) begin
            board = board_outputs(trio_status, index);
            results[index] = board.amp;
            lives[index] = board.live;
            if (board.done !== 1'b1 || $isunknown(board.amp))
                fail($sformatf("%s, board %0d: DONE %b AMP %b, expected DONE 1 and a result", name, index,
                               board.done, board.amp));
        end
        th_board    = (results[Cal] * trio_sequencers.TH_NUM + 32) >> 6;
        floor_board = (results[Cal] * trio_sequencers.FLOOR_NUM + 32) >> 6;

        for (int index = 0; index < 3; index++) begin
            held  = (readings_board[index][1] - readings_board[index][0]) / fake.dac_lsb_v;
            alive = (index != Cal) && floor_board <= results[index] && results[index] < th_board;
            if (magnitude(results[index] - held) > 1.0 || lives[index] !== alive)
                fail($sformatf("%s, board %0d: AMP %0d LIVE %b, expected AMP %.2f LIVE %b",
                               name, index, results[index], lives[index], held, alive));
        end

        if (lives[Fake] !== 1'b0 || lives[Live] !== 1'b1)
            fail($sformatf("%s: fake board LIVE %b, live board LIVE %b, with TH %0d FLOOR %0d", name,
                           lives[Fake], lives[Live], th_board, floor_board));

        $display("boards: AMP fake %0d, live %0d, calibration %0d, TH %0d, FLOOR %0d",
                 results[Fake], results[Live], results[Cal], th_board, floor_board);
    endtask

    // Starts a decision run and cuts it in the given conversion, with EN or with RST_N
    task automatic check_decision_abort(input int conversion, input bit by_reset, input string name);
        bit cleared = 1'b0;
        int trials = 0;
        int period = 0;

        decide = 1'b1;
        pulse_start();
        decide = 1'b0;
        while (period < 2 * DecisionClocks && trials < conversion) begin
            @(negedge clk);
            period++;
            if (adc_en === 1'b1 && dac_rst === 1'b0 && dac === 9'h100) trials++;
        end
        if (trials < conversion) begin
            fail($sformatf("%s: %s, conversion %0d never began", name, outputs_seen(), conversion));
            return;
        end
        repeat (CutTrials) @(negedge clk);

        if (by_reset) rst_n = 1'b0;
        else          en = 1'b0;

        for (period = 0; period < MaxAbort && !cleared; period++) begin
            @(negedge clk);
            if (by_reset) rst_n = 1'b1;
            if (done !== 1'b0 || live !== 1'b0)
                fail($sformatf("%s: DONE %b LIVE %b while the run was cut", name, done, live));
            cleared = outputs_are(1'b0, 1'b0, '0, 1'b0);
        end
        if (!cleared)
            fail($sformatf("%s: %s %0d periods after the cut, expected all low", name, outputs_seen(), MaxAbort));

        expect_idle(DecisionClocks + 10, 1'b0, $sformatf("%s, after the cut", name));
    endtask

    // Decision run from a START pulse, its result held
    task automatic decision_run(input string name);
        decide = 1'b1;
        pulse_start();
        decide = 1'b0;
        check_decision(name);
        expect_result(3, run_amp, run_live, $sformatf("%s, result", name));
    endtask

    // Decision run with COMP forced high through the first conversion and low through the second
    task automatic check_clamp(input string name);
        int presets = 0;
        int period = 0;

        force comp = 1'b1;
        decide = 1'b1;
        pulse_start();
        decide = 1'b0;
        while (period < 2 * DecisionClocks && done !== 1'b1) begin
            @(negedge clk);
            period++;
            if (hold_rst === 1'b1) presets++;
            if (presets == 2) force comp = 1'b0;
        end
        release comp;
        if (seen() !== result_outputs('0, 1'b0))
            fail($sformatf("%s: %s, expected DONE with AMP 0 LIVE 0", name, outputs_seen()));
        expect_result(3, '0, 1'b0, name);
    endtask

    // Result cleared to all low within MaxAbort periods
    task automatic expect_cleared(input string name);
        bit cleared = 1'b0;
        for (int period = 0; period < MaxAbort && !cleared; period++) begin
            @(negedge clk);
            cleared = outputs_are(1'b0, 1'b0, '0, 1'b0);
        end
        if (!cleared)
            fail($sformatf("%s: %s %0d periods on, expected all low", name, outputs_seen(), MaxAbort));
    endtask

    // Starts a sweep and cuts it at code CutCode, with EN or with RST_N
    task automatic check_abort(input bit by_reset, input string name);
        bit cleared = 1'b0;

        pulse_start();
        for (int period = 0; period < CutCode + StartLatency + 1 && sw !== thermometer(CutCode); period++)
            @(negedge clk);
        if (sw !== thermometer(CutCode))
            fail($sformatf("%s: %s, the sweep never reached code %0d", name, outputs_seen(), CutCode));

        if (by_reset) rst_n = 1'b0;
        else          en = 1'b0;

        for (int period = 0; period < MaxAbort && !cleared; period++) begin
            @(negedge clk);
            if (by_reset) rst_n = 1'b1;
            if (done !== 1'b0) fail($sformatf("%s: DONE %b while the sweep was cut", name, done));
            cleared = outputs_are(1'b0, 1'b0, '0, 1'b0);
        end
        if (!cleared)
            fail($sformatf("%s: %s %0d periods after the cut, expected all low", name, outputs_seen(), MaxAbort));

        expect_idle(30, 1'b0, $sformatf("%s, after the cut", name));
    endtask

    // EN rises at a falling edge, so rising edge k of CLK is the first to see it high for k - 0.5 periods.
    // starts[k] is START at edge k.
    task automatic raise_en(input logic [31:0] starts, input int clocks, input string name);
        bit failed = 1'b0;
        en = 1'b1;
        for (int clock = 1; clock <= clocks; clock++) begin
            start = starts[clock];
            @(negedge clk);
            if (!failed && !outputs_are(1'b0, 1'b0, '0, 1'b0)) begin
                fail($sformatf("%s, clock %0d: %s, expected idle", name, clock, outputs_seen()));
                failed = 1'b1;
            end
        end
        start = 1'b0;
    endtask

    // Fake-to-live step of the model, normal reading minus REST reading
    real rest_fake;
    real rest_live;
    real peak_fake;
    real peak_live;
    real amp_fake;
    real amp_live;
    logic [31:0] starts;
    logic [8:0]  result;

    task automatic take_read(input string name, output real fake_value, output real live_value);
        int reads_before = reads;
        expect_idle(3, 1'b1, $sformatf("%s, read window", name));
        if (reads != reads_before + 1) begin
            fail($sformatf("%s: no VPEAK reading 2 us after DONE", name));
            fake_value = 0.0;
            live_value = 0.0;
        end else begin
            fake_value = fake_read;
            live_value = live_read;
        end
    endtask

    initial begin
        #(Watchdog);
        fail("watchdog, the bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // Reset
        rst_n      = 1'b0;
        en         = 1'b0;
        start      = 1'b0;
        rest       = 1'b0;
        test       = 1'b0;
        decide     = 1'b0;
        th         = 9'd511;
        floor_code = 9'd1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        expect_idle(3, 1'b0, "after reset");

        // START before EN has been high for ten clocks, as pulses and held from clock 9 to 20
        starts = 32'h0000_00aa;
        for (int clock = 9; clock <= 20; clock++) starts[clock] = 1'b1;
        raise_en(starts, 24, "START before ten clocks of EN");

        // START at clock 10 ignored, at clock 11 accepted
        en = 1'b0;
        expect_idle(3, 1'b0, "EN low");
        raise_en(32'h0000_0400, 20, "START at clock 10 of EN");
        en = 1'b0;
        expect_idle(3, 1'b0, "EN low");
        raise_en('0, 10, "EN wait");
        pulse_start();
        check_sweep(1'b0, "sweep from START at clock 11 of EN");
        expect_idle(3, 1'b1, "DONE after the first sweep");

        // REST sweep and normal sweep on the fake and live models
        rest = 1'b1;
        pulse_start();
        check_sweep(1'b1, "REST sweep");
        rest = 1'b0;
        take_read("REST sweep", rest_fake, rest_live);

        pulse_start();
        check_sweep(1'b0, "normal sweep");
        take_read("normal sweep", peak_fake, peak_live);
        amp_fake = peak_fake - rest_fake;
        amp_live = peak_live - rest_live;
        $display("model: fake amplitude %.1f mV, live amplitude %.1f mV, step %.1f mV",
                 amp_fake * 1e3, amp_live * 1e3, (amp_fake - amp_live) * 1e3);
        if (!(amp_fake - amp_live >= MinStep))
            fail($sformatf("model step %.1f mV, below %.1f mV", (amp_fake - amp_live) * 1e3, MinStep * 1e3));

        // DONE holds until the next START
        expect_idle(20, 1'b1, "DONE after a sweep");

        // REST sampled with START only
        rest = 1'b1;
        pulse_start();
        rest = 1'b0;
        check_sweep(1'b1, "REST high with START only");
        expect_idle(5, 1'b1, "DONE after a REST sweep");

        // START pulsed during a sweep
        fork
            begin
                @(negedge clk);
                check_sweep(1'b0, "sweep with a START pulse mid-sweep");
            end
            begin
                pulse_start();
                repeat (10) @(negedge clk);
                pulse_start();
            end
        join
        expect_idle(30, 1'b1, "after a START pulse during a sweep");

        // START raised during a sweep and held past its end
        fork
            begin
                @(negedge clk);
                check_sweep(1'b0, "sweep with START raised mid-sweep");
            end
            begin
                pulse_start();
                repeat (10) @(negedge clk);
                start = 1'b1;
            end
        join
        expect_idle(30, 1'b1, "START raised during a sweep and held");
        start = 1'b0;
        expect_idle(3, 1'b1, "START dropped after a sweep");

        // START held high
        start = 1'b1;
        @(negedge clk);
        check_sweep(1'b0, "sweep with START held high");
        expect_idle(40, 1'b1, "START held high after its sweep");
        start = 1'b0;
        expect_idle(3, 1'b1, "START dropped after a held START");

        // EN low mid-sweep
        check_abort(1'b0, "EN low mid-sweep");
        en = 1'b1;
        expect_idle(Settled, 1'b0, "EN back high");
        pulse_start();
        check_sweep(1'b0, "sweep after EN returns");
        expect_idle(3, 1'b1, "DONE after the sweep after EN returns");

        // RST_N low mid-sweep
        check_abort(1'b1, "RST_N low mid-sweep");
        expect_idle(Settled, 1'b0, "after the reset pulse");
        pulse_start();
        check_sweep(1'b0, "sweep after the reset pulse");
        expect_idle(3, 1'b1, "DONE after the sweep after the reset pulse");

        // Decision run on every board, DECIDE sampled with START only
        decision_run("decision run");
        check_boards("decision run");
        $display("decision run: codes %0d and %0d, AMP %0d, %.2f LSB between the readings", codes[0], codes[1],
                 run_amp, (readings_fake[1] - readings_fake[0]) / fake.dac_lsb_v);
        if (run_live !== 1'b1)
            fail($sformatf("decision run: AMP %0d outside FLOOR %0d and TH %0d", run_amp, floor_code, th));
        expect_result(20, run_amp, run_live, "DONE after a decision run");

        // LIVE follows TH and FLOOR while the result is valid
        result = run_amp;
        th = result;
        expect_result(2, result, 1'b0, "TH at AMP");
        th = result + 9'd1;
        expect_result(2, result, 1'b1, "TH one above AMP");
        floor_code = result + 9'd1;
        expect_result(2, result, 1'b0, "FLOOR one above AMP");
        floor_code = result;
        expect_result(2, result, 1'b1, "FLOOR at AMP");
        th = 9'd511;
        floor_code = 9'd1;

        // DECIDE refused with REST high and with TEST high, and the held result cleared
        rest = 1'b1;
        decide = 1'b1;
        pulse_start();
        rest = 1'b0;
        decide = 1'b0;
        @(negedge clk);
        expect_idle(DecisionClocks + 10, 1'b0, "DECIDE with REST high");

        decision_run("decision run before TEST");
        test = 1'b1;
        decide = 1'b1;
        pulse_start();
        decide = 1'b0;
        @(negedge clk);
        expect_idle(DecisionClocks + 10, 1'b0, "DECIDE with TEST high");
        test = 1'b0;

        // START during each conversion
        fork
            decision_run("decision run with START in each conversion");
            begin
                repeat (SettleClocks + Codes + 5) @(negedge clk);
                pulse_start();
                repeat (Codes + SettleClocks + Bits + 2) @(negedge clk);
                pulse_start();
            end
        join
        expect_result(DecisionClocks + 10, run_amp, run_live, "after START pulses during the conversions");

        // START held high with DECIDE
        decide = 1'b1;
        start = 1'b1;
        @(negedge clk);
        decide = 1'b0;
        check_decision("decision run with START held high");
        expect_result(DecisionClocks + 10, run_amp, run_live, "START held high after its decision run");
        start = 1'b0;
        expect_result(3, run_amp, run_live, "START dropped after a held START");

        // A new START, an abort and a reset clear the result, with FLOOR at 0 so that a held AMP of 0
        // would read live
        floor_code = 9'd0;
        pulse_start();
        check_sweep(1'b0, "sweep after a decision run");
        expect_idle(3, 1'b1, "DONE after the sweep after a decision run");

        decision_run("decision run before EN low");
        en = 1'b0;
        expect_cleared("EN low after a decision run");
        en = 1'b1;
        expect_idle(Settled, 1'b0, "EN back high after a decision run");

        decision_run("decision run before a reset");
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        expect_cleared("reset after a decision run");
        expect_idle(Settled, 1'b0, "after the reset after a decision run");

        // EN low and RST_N low in each conversion
        check_decision_abort(1, 1'b0, "EN low in the first conversion");
        en = 1'b1;
        expect_idle(Settled, 1'b0, "EN back high");
        check_decision_abort(2, 1'b0, "EN low in the second conversion");
        en = 1'b1;
        expect_idle(Settled, 1'b0, "EN back high");
        check_decision_abort(1, 1'b1, "RST_N low in the first conversion");
        expect_idle(Settled, 1'b0, "after the reset pulse");
        check_decision_abort(2, 1'b1, "RST_N low in the second conversion");
        expect_idle(Settled, 1'b0, "after the reset pulse");

        // A normal reading under the REST reading gives AMP 0
        floor_code = 9'd1;
        check_clamp("normal code under the REST code");

        // Decision run after the aborts
        decision_run("decision run after the aborts");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
