*------------------------------------------------------------------------------
* ustpa_top.spice  ustpa amplifier, bias level and RF level
*------------------------------------------------------------------------------
.subckt ustpa_top rf_in rf_out iref code_m0 code_m1 code_m2 code_m3
+ code_a0 code_a1 code_a2 code_a3 vdd_pa vdd_drv vss_drv vss_pa vss_out

Xbiasing iref_in code_m0 code_m1 code_m2 code_m3 code_a0 code_a1 code_a2 code_a3
+        vb_main vb_aux vb_drv casg vdd_pa vdd_drv vss_pa ustpa_bias_level

Xrf      rf_in rf_out vb_main vb_aux vb_drv casg vdd_pa vdd_drv
+        vss_drv vss_pa vss_out ustpa_rf_level

*==============================================================================
* Reference input filter
*==============================================================================
* The iref wire couples to the vdd_drv and vss_pa wires beside it. On the
* first pad order a board capacitor on iref lowered mu to 0.997 at
* ff_3v6_m20_rhi, and the filter keeps that coupling off the mirror's gate.
XRiref  iref iref_in vss_pa  sky130_fd_pr__res_high_po W=0.69 L=3.2
* 2 kohm, 60 mV at 30 uA
XCiref  iref_in vss_pa       sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* 5 pF

*==============================================================================
* Supply decoupling
*==============================================================================
* Each supply is decoupled to the ground of the loop it feeds, so the drain
* and driver currents close on chip and not through the bond wires.
XCdpa   vdd_pa vss_pa    sky130_fd_pr__cap_mim_m3_1    W=70.56 L=70.56 m=10
XCddrv  vdd_drv vss_drv  sky130_fd_pr__cap_mim_m3_1    W=70.56 L=70.56 m=5
* 100 and 50 pF

* The 1 nH supply wire rings with the decoupling near 0.5 GHz, about 110 ohm
* at the pad undamped. A lossy branch of about the wire's impedance holds the
* peak near 4 ohm.
XCdmp_pa  vdd_pa  dmp_pa   sky130_fd_pr__cap_mim_m3_1  W=70.56 L=70.56 m=20
XRdmp_pa  dmp_pa  vss_pa   sky130_fd_pr__res_generic_po W=22 L=4 m=4
* 200 pF and 2.2 ohm
XCdmp_drv vdd_drv dmp_drv  sky130_fd_pr__cap_mim_m3_1  W=70.56 L=70.56 m=10
XRdmp_drv dmp_drv vss_drv  sky130_fd_pr__res_generic_po W=15 L=4 m=4
* 100 pF and 3.2 ohm

*==============================================================================
* Substrate, estimates
*==============================================================================
* The driver's and the stage's tap rings share the p-substrate. Any value from
* 0.1 ohm to open keeps mu above 1.01 bonded at ff_3v6_m20_rhi.
Rsub_drv  vss_drv vss_pa  10

* vss_out carries no tap and meets the substrate only through its two pads,
* its route, half the secondary and the output capacitor's bottom plate
* (metal 5 at 6.3 aF/um2 and 39 aF/um of edge). Bonded, mu falls under 1 near
* 5 GHz once this reaches 0.7 to 1 pF, and below 100 ohm a resistive path from
* vss_out to vss_drv does the same at 3 GHz. No tap, seal ring or ground shield
* may join vss_out to another ground.
Csub_out  vss_out vss_pa  0.3p

.ends ustpa_top
