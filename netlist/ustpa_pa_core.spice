*------------------------------------------------------------------------------
* ustpa_pa_core.spice  MGTR power cell under one common gate
*------------------------------------------------------------------------------
.subckt ustpa_pa_core d g_main g_aux casg vss

* main section, class AB
XMmain  s g_main vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=80
+ ad=46.4 as=47.56 pd=343.2 ps=351.78
* 80 x 4 um: Iq about 7 mA at 21 uA/um, its gm3 null, and the peak current for OP1dB

* aux section, near threshold
XMaux   s g_aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=384 nf=96
+ ad=55.68 as=56.84 pd=411.84 ps=420.42
* 96 x 4 um: near threshold its positive gm3 offsets the rest of the stage
* cubic. At 32 x 4 um the trimmed stage stood 0.3 dB ahead of one shared bias.

* common gate
XMcg    d casg s vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2000 nf=200
+ ad=290 as=292.9 pd=2058 ps=2078.58
* 200 x 10 um: sized for a 45 mA peak at 22.5 uA/um, which holds the CS drain
* 0.10 to 0.20 V above Vdsat at the 50 to 62 mA peaks of OP1dB (extracted)

.ends ustpa_pa_core
