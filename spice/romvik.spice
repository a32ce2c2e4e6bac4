* Romvik analog top: bias, VDD/2 buffer, oscillator, Rref driver and core
.subckt romvik VDD VSS EN TEST TSEL OSC_EN HOLD_RST FREEZE SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 SW16 SW17 SW18 SW19 SW20 SW21 SW22 DUT_IN DUT_OUT VPEAK CLK ADC_EN DAC_RST DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 DAC7 DAC8 COMP

* analog supply, switched by EN
Xpower VDD VSS en_buf vdda romvik_power

* logic inputs
Xbuf_en EN en_buf VDD VSS romvik_dbuf
Xbuf_test TEST test_buf vdda VSS romvik_dbuf
Xbuf_tsel TSEL tsel_buf vdda VSS romvik_dbuf
Xbuf_osc OSC_EN osc_en_buf vdda VSS romvik_dbuf
Xbuf_hold HOLD_RST hold_rst_buf vdda VSS romvik_dbuf
Xbuf_freeze FREEZE freeze_buf vdda VSS romvik_dbuf
Xbuf_sw0 SW0 sw_buf0 vdda VSS romvik_dbuf
Xbuf_sw1 SW1 sw_buf1 vdda VSS romvik_dbuf
Xbuf_sw2 SW2 sw_buf2 vdda VSS romvik_dbuf
Xbuf_sw3 SW3 sw_buf3 vdda VSS romvik_dbuf
Xbuf_sw4 SW4 sw_buf4 vdda VSS romvik_dbuf
Xbuf_sw5 SW5 sw_buf5 vdda VSS romvik_dbuf
Xbuf_sw6 SW6 sw_buf6 vdda VSS romvik_dbuf
Xbuf_sw7 SW7 sw_buf7 vdda VSS romvik_dbuf
Xbuf_sw8 SW8 sw_buf8 vdda VSS romvik_dbuf
Xbuf_sw9 SW9 sw_buf9 vdda VSS romvik_dbuf
Xbuf_sw10 SW10 sw_buf10 vdda VSS romvik_dbuf
Xbuf_sw11 SW11 sw_buf11 vdda VSS romvik_dbuf
Xbuf_sw12 SW12 sw_buf12 vdda VSS romvik_dbuf
Xbuf_sw13 SW13 sw_buf13 vdda VSS romvik_dbuf
Xbuf_sw14 SW14 sw_buf14 vdda VSS romvik_dbuf
Xbuf_sw15 SW15 sw_buf15 vdda VSS romvik_dbuf
Xbuf_sw16 SW16 sw_buf16 vdda VSS romvik_dbuf
Xbuf_sw17 SW17 sw_buf17 vdda VSS romvik_dbuf
Xbuf_sw18 SW18 sw_buf18 vdda VSS romvik_dbuf
Xbuf_sw19 SW19 sw_buf19 vdda VSS romvik_dbuf
Xbuf_sw20 SW20 sw_buf20 vdda VSS romvik_dbuf
Xbuf_sw21 SW21 sw_buf21 vdda VSS romvik_dbuf
Xbuf_sw22 SW22 sw_buf22 vdda VSS romvik_dbuf

* references
Xbias vdda VSS en_buf ib_osc ib_drv ib_amp ib_vmid ib_peak romvik_bias
Xvmid vdda VSS en_buf ib_vmid vmid_ref vmid romvik_vmid
Xref vdda VSS en_buf it_osc vbg romvik_ref

* oscillator and Rref driver
Xosc vdda VSS ib_osc it_osc osc_en_buf sw_buf0 sw_buf1 sw_buf2 sw_buf3 sw_buf4 sw_buf5 sw_buf6 sw_buf7 sw_buf8 sw_buf9 sw_buf10 sw_buf11 sw_buf12 sw_buf13 sw_buf14 sw_buf15 sw_buf16 sw_buf17 sw_buf18 sw_buf19 sw_buf20 sw_buf21 sw_buf22 vmid vmid_ref osci oscq romvik_osc
Xdrive vdda VSS ib_drv osci vmid vmid_ref drv romvik_drive

* conversion controls
Xbuf_clk CLK clk_buf vdda VSS romvik_dbuf
Xbuf_adc ADC_EN adc_en_buf vdda VSS romvik_dbuf
Xbuf_dac_rst DAC_RST dac_rst_buf vdda VSS romvik_dbuf
Xbuf_dac0 DAC0 dac_buf0 vdda VSS romvik_dbuf
Xbuf_dac1 DAC1 dac_buf1 vdda VSS romvik_dbuf
Xbuf_dac2 DAC2 dac_buf2 vdda VSS romvik_dbuf
Xbuf_dac3 DAC3 dac_buf3 vdda VSS romvik_dbuf
Xbuf_dac4 DAC4 dac_buf4 vdda VSS romvik_dbuf
Xbuf_dac5 DAC5 dac_buf5 vdda VSS romvik_dbuf
Xbuf_dac6 DAC6 dac_buf6 vdda VSS romvik_dbuf
Xbuf_dac7 DAC7 dac_buf7 vdda VSS romvik_dbuf
Xbuf_dac8 DAC8 dac_buf8 vdda VSS romvik_dbuf

* conversion: the comparator's gate is all that touches the hold node
Xcdac vdda VSS adc_en_buf vbg dac_rst_buf dac_buf0 dac_buf1 dac_buf2 dac_buf3 dac_buf4 dac_buf5 dac_buf6 dac_buf7 dac_buf8 dac_top romvik_cdac
Xcomp vdda VSS adc_en_buf clk_buf VPEAK dac_top comp_out romvik_comp
Xbuf_comp comp_out COMP vdda VSS romvik_dbuf

* core
Xcore vdda VSS ib_amp ib_peak vmid vmid_ref drv DUT_IN DUT_OUT hold_rst_buf freeze_buf test_buf tsel_buf VPEAK romvik_core

* wire estimates
cwire_drv drv VSS 50f
cwire_vmid_ref vmid_ref VSS 30f
cwire_comp comp_out VSS 20f

.ends romvik
