// Full sweeps on the model under the sequencer: a REST sweep, then a normal sweep, fake and live boards.

`timescale 1ns / 1ps

module sweep_tb;

    parameter real RP_FAKE = 1800.0;
    parameter real RP_LIVE = 1620.0;
    parameter real L_H     = 6.37e-6;
    parameter real C_F     = 39.8e-12;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        en    = 1'b1;
    logic        start = 1'b0;
    logic        rest  = 1'b0;
    logic        osc_en, hold_rst, freeze, adc_en, dac_rst, done, live;
    logic [22:0] sw;
    logic [8:0]  dac, amp;
    real         vpeak_fake, vpeak_live;
    real         rest_fake, rest_live, held_fake, held_live;

    always #500 clk = !clk;

    romvik_seq sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .rest(rest), .test(1'b0), .decide(1'b0),
        .th(9'd0), .floor_code(9'd0), .comp(1'b0),
        .osc_en(osc_en), .hold_rst(hold_rst), .sw(sw), .freeze(freeze), .adc_en(adc_en), .dac_rst(dac_rst),
        .dac(dac), .done(done), .amp(amp), .live(live)
    );

    romvik_model #(.RP_OHM(RP_FAKE), .L_H(L_H), .C_F(C_F)) fake_board (
        .clk(clk), .en(en), .test(1'b0), .tsel(1'b0), .osc_en(osc_en), .hold_rst(hold_rst), .freeze(freeze),
        .sw(sw), .adc_en(adc_en), .dac_rst(dac_rst), .dac(dac), .vpeak(vpeak_fake), .comp()
    );
    romvik_model #(.RP_OHM(RP_LIVE), .L_H(L_H), .C_F(C_F)) live_board (
        .clk(clk), .en(en), .test(1'b0), .tsel(1'b0), .osc_en(osc_en), .hold_rst(hold_rst), .freeze(freeze),
        .sw(sw), .adc_en(adc_en), .dac_rst(dac_rst), .dac(dac), .vpeak(vpeak_live), .comp()
    );

    // one sweep from a START pulse to 2 us after DONE
    task automatic sweep(input logic rest_sweep, output real fake, output real live);
        @(negedge clk) begin
            rest  = rest_sweep;
            start = 1'b1;
        end
        @(negedge clk) start = 1'b0;
        fork : wait_done
            @(posedge done) disable wait_done;
            begin
                #40000;
                $display("sweep_tb: no DONE within 40 us");
                $fatal(1);
            end
        join
        #2000;
        fake = vpeak_fake;
        live = vpeak_live;
    endtask

    initial begin
        #2000 rst_n = 1'b1;
        #12000;
        sweep(1'b1, rest_fake, rest_live);
        #10000;
        sweep(1'b0, held_fake, held_live);
        $display("amp_fake_mv = %.3f", 1000.0 * (held_fake - rest_fake));
        $display("amp_live_mv = %.3f", 1000.0 * (held_live - rest_live));
        $display("delta_mv = %.3f", 1000.0 * ((held_fake - rest_fake) - (held_live - rest_live)));
        $finish;
    end

endmodule
