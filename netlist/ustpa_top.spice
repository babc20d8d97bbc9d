*------------------------------------------------------------------------------
* ustpa_top.spice  ustpa amplifier, bias level and RF level
*------------------------------------------------------------------------------
.subckt ustpa_top rf_in rf_out iref code_m0 code_m1 code_m2 code_m3
+ code_a0 code_a1 code_a2 code_a3 vdd_pa vdd_drv vss

Xbiasing iref code_m0 code_m1 code_m2 code_m3 code_a0 code_a1 code_a2 code_a3
+        vb_main vb_aux vb_drv casg vdd_pa vdd_drv vss ustpa_bias_level

Xrf      rf_in rf_out vb_main vb_aux vb_drv casg vdd_pa vdd_drv vss ustpa_rf_level

*==============================================================================
* Supply decoupling
*==============================================================================
XCdpa   vdd_pa vss       sky130_fd_pr__cap_mim_m3_1    W=70.56 L=70.56 m=10
XCddrv  vdd_drv vss      sky130_fd_pr__cap_mim_m3_1    W=70.56 L=70.56 m=5
* 100 and 50 pF

.ends ustpa_top
