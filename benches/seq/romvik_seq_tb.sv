// Self-checking bench of the sweep sequencer driving the real-number model of the channel
`timescale 1ns / 1ps

module romvik_seq_tb;

    localparam int  Codes      = 24;
    localparam int  Settled    = 16;
    localparam int  MaxLatency = 3;
    localparam int  MaxAbort   = 3;
    localparam int  CutCode    = 10;
    localparam real ReadDelay  = 2000.0;
    localparam real MinStep    = 0.025;
    localparam real Watchdog   = 2.0e6;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en;
    logic        start;
    logic        rest;
    logic        osc_en;
    logic        hold_rst;
    logic        done;
    logic [22:0] sw;
    real         vpeak_fake;
    real         vpeak_live;

    int  failures = 0;
    int  reads = 0;
    real fake_read;
    real live_read;

    always #500 clk = !clk;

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

    romvik_model #(
        .RP_OHM (1800.0),
        .L_H    (6.37e-6),
        .C_F    (39.8e-12)
    ) fake (
        .en       (en),
        .test     (1'b0),
        .tsel     (1'b0),
        .osc_en   (osc_en),
        .hold_rst (hold_rst),
        .done     (done),
        .sw       (sw),
        .vpeak    (vpeak_fake)
    );

    romvik_model #(
        .RP_OHM (1620.0),
        .L_H    (6.37e-6),
        .C_F    (39.8e-12)
    ) live (
        .en       (en),
        .test     (1'b0),
        .tsel     (1'b0),
        .osc_en   (osc_en),
        .hold_rst (hold_rst),
        .done     (done),
        .sw       (sw),
        .vpeak    (vpeak_live)
    );

    // Reporting
    task automatic fail(input string what);
        failures++;
        $display("FAIL %0d ns, %s", $time, what);
    endtask

    function automatic logic [22:0] thermometer(input int code);
        return (23'd1 << code) - 23'd1;
    endfunction

    function automatic bit outputs_are(input logic osc, input logic hold, input logic [22:0] bits,
                                       input logic finished);
        return osc_en === osc && hold_rst === hold && sw === bits && done === finished;
    endfunction

    function automatic string outputs_seen();
        return $sformatf("OSC_EN %b HOLD_RST %b SW %h DONE %b", osc_en, hold_rst, sw, done);
    endfunction

    // SW is a thermometer code at every period
    bit sw_was_bad = 1'b0;

    always @(negedge clk) begin
        bit bad;
        bad = $isunknown(sw) || ((sw & (sw + 23'd1)) != 23'd0);
        if (bad && !sw_was_bad) fail($sformatf("SW %h is not a thermometer code", sw));
        sw_was_bad = bad;
    end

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

    task automatic pulse_start;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // The preset is looked for from the period after the edge that sampled START
    task automatic check_sweep(input logic rest_level, input string name);
        logic osc = !rest_level;
        int   latency = 1;

        while (hold_rst !== 1'b1 && latency < MaxLatency) begin
            if (osc_en !== 1'b0 || sw !== '0)
                fail($sformatf("%s, before the preset: %s, expected OSC_EN 0 SW 0", name, outputs_seen()));
            @(negedge clk);
            latency++;
        end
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

    // Starts a sweep and cuts it at code CutCode, with EN or with RST_N
    task automatic check_abort(input bit by_reset, input string name);
        bit cleared = 1'b0;

        pulse_start();
        for (int period = 0; period < CutCode + MaxLatency + 1 && sw !== thermometer(CutCode); period++)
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
        rst_n = 1'b0;
        en    = 1'b0;
        start = 1'b0;
        rest  = 1'b0;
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

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
