*------------------------------------------------------------------------------
* ustpa_rf_level.spice  driver, transformers, gate feeds and power stage
*------------------------------------------------------------------------------
.subckt ustpa_rf_level rf_in rf_out vb_main vb_aux vb_drv casg vdd_pa vdd_drv
+ vss_drv vss_pa vss_out

*==============================================================================
* Driver and input transformer
*==============================================================================
Xdriver rf_in drv vb_drv vdd_drv vss_drv ustpa_driver

* The feed resistor drops 0.65 V, so the driver drain sits near 1.15 V and
* peaks below 1.98 V. Five strips keep the current near 0.33 mA/um.
XRfeed  vdd_drv feed vss_drv sky130_fd_pr__res_high_po W=5.73 L=4.6 m=5
XCfeed  feed vss_drv sky130_fd_pr__cap_mim_m3_1    W=70.56 L=70.56 m=2
* 20 pF: AC ground for the primary
XCdrv   drv vss_drv  sky130_fd_pr__cap_mim_m3_1    W=22.2 L=22.2
* 1 pF: tunes the primary so that the input match stays real

Xt1     drv feed g_main ct_main ustpa_xfmr lp=2.5n ls=5.2n
* 2.5 to 5.2 nH: steps the driver swing up into the gate load. The drawn gate
* buses and CS drain node lowered the match from 2.40 to 2.25 GHz with 6 nH.

*==============================================================================
* Gate bias feeds
*==============================================================================
* The main gate takes its bias through the secondary, so its DC path has no
* resistor in it and settles with the buffer.
XCct    ct_main vss_pa   sky130_fd_pr__cap_mim_m3_1    W=70.56 L=70.56
* 10 pF: RF return of the secondary, 6.5 ohm at 2.44 GHz
XRiso   vb_main ct_main vss_pa sky130_fd_pr__res_high_po W=5.73 L=1.35
* 150 ohm: keeps the secondary's return current out of the buffer, 1.5 ns

XCca    g_main g_aux     sky130_fd_pr__cap_mim_m3_1    W=77.4 L=77.4
* 12 pF: the aux gate keeps nearly the main gate's swing. With the 384 um aux
* section, 4 pF left 2.3 dB of IMD3 at tt_3v3_27 (extracted core).
XRba    vb_aux  g_aux  vss_pa sky130_fd_pr__res_high_po W=0.69 L=0.46
* 740 ohm: 9 ns with the 12 pF. The 384 um section's mean gate current under
* drive moved the gate 0.45 mV through 1.15 kohm and held the output 0.13 %
* low 6 ns after a step at ss_3v0_m20. The stiffer driver makes the gate
* tank's extra load cost 0.2 dB of gain.

*==============================================================================
* Power stage and output transformer
*==============================================================================
Xcore   d g_main g_aux casg vss_pa ustpa_pa_core

Xt2     d vdd_pa rf_out vss_out ustpa_xfmr lp=2.7n ls=1.6n
* 2.7 to 1.6 nH with the 1.7 pF below: 81 to 92 ohm at the drain over the
* corners with the drawn core in place, nearly real at tt_3v3_27
XCout   rf_out vss_out   sky130_fd_pr__cap_mim_m3_1    W=29.0 L=29.0

*==============================================================================
* Wire loads, estimates at 0.1 fF per um of route
*==============================================================================
* The drain and gate buses are drawn in the power stage, so only the driver
* output keeps an estimate.
Cw_drv  drv     vss_drv 10f

.ends ustpa_rf_level
