*------------------------------------------------------------------------------
* ustpa_driver.spice  resistive-feedback common-source driver
*------------------------------------------------------------------------------
* The drain is fed through the input transformer from a resistor in the top
* level, so vdd_drv carries no device here.
.subckt ustpa_driver in out vb vdd_drv vss

* gain device
XMdrv  out g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=150 nf=25
+ ad=21.75 as=23.49 pd=157.25 ps=169.83
* 25 x 6 um: 9.4 mA at 62.5 uA/um. With 16 fingers the stage with the 384 um
* aux section read 4 to 5 dB more IMD3 at tt_3v3_27 and ss_3v0_85 and fell
* short of 19 dB of gain at ss_3v0_85.

* input coupling
XCin   in g sky130_fd_pr__cap_mim_m3_1 W=60 L=60
* 7.3 pF: 9 ohm at 2.44 GHz

* shunt feedback with DC block
XRf    out fb vss sky130_fd_pr__res_high_po W=5.73 L=1.0
* 129 ohm: puts the input near 50 ohm with the transformer load
XCf    fb g sky130_fd_pr__cap_mim_m3_1 W=70 L=70
* 9.8 pF: keeps the gate at vb and not at the drain level. Under drive the
* 25-finger driver draws a mean gate current, and with 3.2 pF the gate ramped
* through the settling record at ss_3v0_m20.

* gate bias
XRb    vb g vss sky130_fd_pr__res_high_po W=0.35 L=200
* 200 kohm: holds the gate through an amplitude step. The feedback cap is
* Miller-multiplied at the drain's low-frequency gain, so with 19.5 kohm the
* gate crept back over 100 ns after a step and the model's steps at
* ss_3v0_85 never settled within 0.02 %.

.ends ustpa_driver
