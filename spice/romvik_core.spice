* Romvik drawn core: bridge amplifier, Rref, Rd, peak holder and test loads
.subckt romvik_core VDD VSS IB_AMP IB_PEAK VMID VMID_REF DRV DUT_IN DUT_OUT HOLD_RST FREEZE TEST TSEL VPEAK

* bridge amplifier
* the inverting node is held at vmid_ref, which feeds gates only
Xamp VDD VSS IB_AMP VMID_REF DUT_IN DUT_OUT romvik_amp

* reference and de-sensitive resistors
Xres DRV DUT_IN VMID VSS romvik_resistors

* peak holder
Xpeak VDD VSS IB_PEAK HOLD_RST FREEZE DUT_OUT VMID VPEAK romvik_peak

* production test loads
Xtest VDD VSS TEST TSEL DUT_IN DUT_OUT romvik_testload

* wire estimates
cwire_in DUT_IN VSS 40f
cwire_out DUT_OUT VSS 60f

.ends romvik_core
