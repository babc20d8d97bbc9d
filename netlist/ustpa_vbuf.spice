*------------------------------------------------------------------------------
* ustpa_vbuf.spice  gate bias buffer, stiff through the envelope band
*------------------------------------------------------------------------------

.subckt ustpa_vbuf in sense out ib vdd vss units=4

*------------------------------------------------------------------------------
* bias mirrors
*------------------------------------------------------------------------------
xbias_diode ib   ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA in, 10 uA tail
xtail       tail ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 uA a unit, so the follower sinks the gate's charge as fast as it sources it
xsink       out  ib vss vss sky130_fd_pr__nfet_01v8 l=1 w={20*units} nf={2*units}
+ ad={2.9*units} as={2.9*units+1.45} pd={21.16*units} ps={21.16*units+10.58}

*------------------------------------------------------------------------------
* error amplifier
*------------------------------------------------------------------------------
* Native pair: the inputs sit at 0.6 to 0.9 V, too low for a thin-oxide pair
* and its tail at vdd_drv 1.62 V. W 40, L 4 holds the buffer's share of the
* aux bias spread near 1 mV.
xin_ref   mirror in    tail vss sky130_fd_pr__nfet_05v0_nvt l=4 w=40 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xin_fb    gate   sense tail vss sky130_fd_pr__nfet_05v0_nvt l=4 w=40 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* Low-threshold load: a pfet_01v8 diode drops 1.15 V at ss, -20 C, which
* leaves the pair no drain voltage at vdd_drv 1.62 V.
xload_in  mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=40 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xload_out gate   mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=40 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* dominant pole: 5 pF against about 2 Mohm, loop crossing at 2 to 4 MHz
xcomp     gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

*------------------------------------------------------------------------------
* output
*------------------------------------------------------------------------------
* native follower, 20 um a unit; its 1/gm alone answers a step in the gate charge
xfollower vdd gate out vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w={20*units} nf={2*units}
+ ad={2.9*units} as={2.9*units+1.45} pd={21.16*units} ps={21.16*units+10.58}
* 10 pF: output pole above the loop crossing with any load
xdecap    out vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends ustpa_vbuf
