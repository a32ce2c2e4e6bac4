// Three-step detect on the model, timed as benches/detect.sp: REST, fake and live at codes K-1, K and K+1.

`timescale 1ns / 1ps

module detect_tb;

    parameter real RP_FAKE = 1800.0;
    parameter real RP_LIVE = 1620.0;

    logic        hold_rst = 1'b0;
    logic        osc_en   = 1'b0;
    logic [22:0] sw       = '0;
    real         vpeak_rest, vpeak_fake, vpeak_live;
    int          code;

    romvik_model #(.RP_OHM(RP_FAKE)) rest_board (
        .clk(1'b0), .en(1'b1), .test(1'b0), .tsel(1'b0), .osc_en(1'b0), .hold_rst(hold_rst), .freeze(1'b0), .sw(sw),
        .adc_en(1'b0), .dac_rst(1'b0), .dac(9'd0), .vpeak(vpeak_rest), .comp()
    );
    romvik_model #(.RP_OHM(RP_FAKE)) fake_board (
        .clk(1'b0), .en(1'b1), .test(1'b0), .tsel(1'b0), .osc_en(osc_en), .hold_rst(hold_rst), .freeze(1'b0), .sw(sw),
        .adc_en(1'b0), .dac_rst(1'b0), .dac(9'd0), .vpeak(vpeak_fake), .comp()
    );
    romvik_model #(.RP_OHM(RP_LIVE)) live_board (
        .clk(1'b0), .en(1'b1), .test(1'b0), .tsel(1'b0), .osc_en(osc_en), .hold_rst(hold_rst), .freeze(1'b0), .sw(sw),
        .adc_en(1'b0), .dac_rst(1'b0), .dac(9'd0), .vpeak(vpeak_live), .comp()
    );

    function automatic logic [22:0] thermometer(input int k);
        return (k <= 0) ? '0 : (23'h7fffff >> (23 - k));
    endfunction

    initial begin
        if (!$value$plusargs("code=%d", code)) begin
            $display("detect_tb: no +code given");
            $fatal(1);
        end

        sw = thermometer(code - 1);
        #100 hold_rst = 1'b1;
        osc_en = 1'b1;
        #900 hold_rst = 1'b0;
        #1000 sw = thermometer(code);
        #1000 sw = thermometer(code + 1);
        #1000 osc_en = 1'b0;
        #2000;
        $display("model_rest_v = %.6f", vpeak_rest);
        $display("model_amp_fake_mv = %.4f", 1000.0 * (vpeak_fake - vpeak_rest));
        $display("model_amp_live_mv = %.4f", 1000.0 * (vpeak_live - vpeak_rest));
        $finish;
    end

endmodule
