// Reset test of the sweep sequencer: unknown or floating outputs after reset
`timescale 1ns / 1ps

module romvik_seq_reset_tb;

    logic        clk;
    logic        rst_n;
    logic        en;
    logic        start;
    logic        rest;
    logic        osc_en;
    logic        hold_rst;
    logic        done;
    logic [22:0] sw;

    int unknown_outputs = 0;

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

    task automatic count_unknown(input string name);
        logic [25:0] outputs;
        int seen = 0;
        outputs = {osc_en, hold_rst, sw, done};
        for (int index = 0; index < 26; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) seen++;
        if (seen > 0)
            $display("UNKNOWN %0d ns, %s: OSC_EN %b HOLD_RST %b SW %b DONE %b",
                     $time, name, osc_en, hold_rst, sw, done);
        unknown_outputs += seen;
    endtask

    task automatic clock(input int periods, input string name);
        repeat (periods) begin
            #250 clk = 1'b1;
            #500 clk = 1'b0;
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

        // Every combination of EN, START and REST at 0, 1 and X under reset
        for (int en_code = 0; en_code < 3; en_code++)
            for (int start_code = 0; start_code < 3; start_code++)
                for (int rest_code = 0; rest_code < 3; rest_code++) begin
                    en    = level(en_code);
                    start = level(start_code);
                    rest  = level(rest_code);
                    clock(2, $sformatf("reset, EN %b START %b REST %b", en, start, rest));
                end

        // Reset from unknown inputs, then released with each defined combination
        for (int combination = 0; combination < 8; combination++) begin
            {en, start, rest} = 3'bxxx;
            rst_n = 1'b0;
            clock(2, "reset again, inputs unknown");

            {en, start, rest} = combination[2:0];
            clock(1, $sformatf("reset, EN %b START %b REST %b", en, start, rest));
            rst_n = 1'b1;
            clock(20, $sformatf("after reset, EN %b START %b REST %b", en, start, rest));

            start = 1'b0;
            clock(1, "after reset, START low");
            start = 1'b1;
            clock(30, $sformatf("after reset, START raised, EN %b REST %b", en, rest));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
