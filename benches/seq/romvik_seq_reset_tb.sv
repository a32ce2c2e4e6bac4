// Reset test of the sequencer: unknown or floating outputs after reset
`timescale 1ns / 1ps

module romvik_seq_reset_tb;

    localparam int Outputs   = 48;
    localparam int RunClocks = 90;

    logic        clk;
    logic        rst_n;
    logic        en;
    logic        start;
    logic        rest;
    logic        test;
    logic        decide;
    logic [8:0]  th;
    logic [8:0]  floor_code;
    logic        comp;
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

    int unknown_outputs = 0;

    // Comparator decisions from a fixed-seed LFSR, or unknown while comp_unknown is set
    logic [15:0] lfsr = 16'hace1;
    bit          comp_unknown = 1'b1;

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

    task automatic count_unknown(input string name);
        logic [Outputs-1:0] outputs;
        int seen = 0;
        outputs = {osc_en, hold_rst, sw, freeze, adc_en, dac_rst, dac, done, amp, live};
        for (int index = 0; index < Outputs; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) seen++;
        if (seen > 0)
            $display("UNKNOWN %0d ns, %s: OSC_EN %b HOLD_RST %b SW %b FREEZE %b ADC_EN %b DAC_RST %b D %b DONE %b AMP %b LIVE %b",
                     $time, name, osc_en, hold_rst, sw, freeze, adc_en, dac_rst, dac, done, amp, live);
        unknown_outputs += seen;
    endtask

    task automatic clock(input int periods, input string name);
        repeat (periods) begin
            #250 clk = 1'b1;
            #500 clk = 1'b0;
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            comp = comp_unknown ? 1'bx : lfsr[0];
            #250 count_unknown(name);
        end
    endtask

    function automatic logic level(input int code);
        return code == 0 ? 1'b0 : code == 1 ? 1'b1 : 1'bx;
    endfunction

    initial begin
        // Every input unknown, the clock stopped
        #10 rst_n = 1'b0;
        #10 count_unknown("reset, inputs and clock unknown");
        clk = 1'b0;
        #10 count_unknown("reset, inputs unknown, clock low");
        clock(3, "reset, inputs unknown, clock running");

        // Every combination of EN, START, REST, TEST and DECIDE at 0, 1 and X under reset
        for (int code = 0; code < 243; code++) begin
            en     = level(code % 3);
            start  = level(code / 3 % 3);
            rest   = level(code / 9 % 3);
            test   = level(code / 27 % 3);
            decide = level(code / 81 % 3);
            clock(2, $sformatf("reset, EN %b START %b REST %b TEST %b DECIDE %b", en, start, rest, test, decide));
        end

        // Reset from unknown inputs, then released with each defined combination, and a run long
        // enough for a decision
        for (int combination = 0; combination < 32; combination++) begin
            {en, start, rest, test, decide} = 5'bxxxxx;
            {th, floor_code} = 'x;
            comp_unknown = 1'b1;
            rst_n = 1'b0;
            clock(2, "reset again, inputs unknown");

            {en, start, rest, test, decide} = combination[4:0];
            th = 9'd511 - 9'(combination * 7);
            floor_code = 9'(combination * 3);
            comp_unknown = 1'b0;
            clock(1, $sformatf("reset, EN %b START %b REST %b TEST %b DECIDE %b", en, start, rest, test, decide));
            rst_n = 1'b1;
            clock(20, $sformatf("after reset, EN %b START %b REST %b TEST %b DECIDE %b", en, start, rest, test,
                                decide));

            start = 1'b0;
            clock(1, "after reset, START low");
            start = 1'b1;
            clock(RunClocks, $sformatf("after reset, START raised, EN %b REST %b TEST %b DECIDE %b", en, rest,
                                       test, decide));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
