// Largest bridge amplitude of each board in sweep_tb, printed at the end (a second top beside sweep_tb).

`timescale 1ns / 1ps

module sweep_crest;

    real crest_fake = 0.0;
    real crest_live = 0.0;

    always @(sweep_tb.fake_board.bridge_amp_v)
        if (sweep_tb.fake_board.bridge_amp_v > crest_fake) crest_fake = sweep_tb.fake_board.bridge_amp_v;

    always @(sweep_tb.live_board.bridge_amp_v)
        if (sweep_tb.live_board.bridge_amp_v > crest_live) crest_live = sweep_tb.live_board.bridge_amp_v;

    final begin
        $display("crest_fake_mv = %.3f", 1000.0 * crest_fake);
        $display("crest_live_mv = %.3f", 1000.0 * crest_live);
    end

endmodule
