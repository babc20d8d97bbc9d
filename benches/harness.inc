*------------------------------------------------------------------------------
* harness.inc  whole amplifier on its pins
*------------------------------------------------------------------------------
Xdut rf_in rf_out iref code_m0 code_m1 code_m2 code_m3
+    code_a0 code_a1 code_a2 code_a3 vdd_pa vdd_drv
+    pad_vss_drv pad_vss_pa pad_vss_out ustpa_top

* Grounds held at 0 V under the same names as in the bonded harness, so that
* benches read device voltages against the die's own ground in either.
Vgnd_drv  pad_vss_drv  0  0
Vgnd_pa   pad_vss_pa   0  0
Vgnd_out  pad_vss_out  0  0

.include pins.inc
