*------------------------------------------------------------------------------
* ustpa_driver.spice  resistive-feedback common-source driver
*------------------------------------------------------------------------------
* The drain is fed through the input transformer from a resistor in the top
* level, so vdd_drv carries no device here.
.subckt ustpa_driver in out vb vdd_drv vss

* gain device
XMdrv  out g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=16
+ ad=13.92 as=15.66 pd=100.64 ps=113.22
* 16 x 6 um: about 35 mS at 6 mA (62.5 uA/um) for the shunt-feedback match

* input coupling
XCin   in g sky130_fd_pr__cap_mim_m3_1 W=60 L=60
* 7.3 pF: 9 ohm at 2.44 GHz

* shunt feedback with DC block
XRf    out fb vss sky130_fd_pr__res_high_po W=5.73 L=1.35
* 150 ohm: puts the input near 50 ohm with the transformer load
XCf    fb g sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* 3.2 pF: keeps the gate at vb and not at the drain level

* gate bias
XRb    vb g vss sky130_fd_pr__res_high_po W=0.35 L=20
* 19.5 kohm: negligible against the 50 ohm input

.ends ustpa_driver
