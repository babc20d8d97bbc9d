*------------------------------------------------------------------------------
* ustpa_driver.spice  resistive-feedback common-source driver
*------------------------------------------------------------------------------
.subckt ustpa_driver in out vb vdd_drv vss rfl=1.35 wd=96

* gain device
XMdrv  out g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wd} nf=16
+ ad={8*wd/16*0.29} as={9*wd/16*0.29} pd={16*(wd/16+0.29)} ps={18*(wd/16+0.29)}

* input coupling
XCin   in g sky130_fd_pr__cap_mim_m3_1 W=60 L=60

* shunt feedback with DC block
XRf    out fb vss sky130_fd_pr__res_high_po W=5.73 L={rfl}
XCf    fb g sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* gate bias
XRb    vb g vss sky130_fd_pr__res_high_po W=0.35 L=20

.ends ustpa_driver
