*------------------------------------------------------------------------------
* ustpa_casbuf.spice  cascode-gate bias buffer
*------------------------------------------------------------------------------

.subckt ustpa_casbuf casg ib vdd vss

*------------------------------------------------------------------------------
* bias mirrors
*------------------------------------------------------------------------------
* 8 uA/um at L 1 um puts ib near 1.2 V, well inside the source compliance
xmirror_in    ib            ib            vss           vss  sky130_fd_pr__nfet_g5v0d10v5 l=1    w=5    nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* 1:1 copy for the pmos diode, thick oxide because its drain sits near 1.8 V
xmirror_pmos  pbias         ib            vss           vss  sky130_fd_pr__nfet_g5v0d10v5 l=1    w=5    nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* 1:2 copy, 80 uA follower sink
xmirror_sink  casg          ib            vss           vss  sky130_fd_pr__nfet_g5v0d10v5 l=1    w=10   nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16
* 1 uA/um keeps vdsat near 0.2 V
xpmos_diode   pbias         pbias         vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5 l=1    w=40   nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
* 1:2 copy, 80 uA into the stack with only 0.46 V across it at ss_3v0_m20
xpmos_stack   follower_gate pbias         vdd           vdd  sky130_fd_pr__pfet_g5v0d10v5 l=1    w=80   nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9

*------------------------------------------------------------------------------
* reference stack
*------------------------------------------------------------------------------
* same size and current as the follower, so their gate-source drops cancel
xnative_diode follower_gate follower_gate replica_gate  vss  sky130_fd_pr__nfet_05v0_nvt   l=0.9  w=80   nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
* L 0.5 um as the common-gate device, 80 uA in 3.56 um is its 22.5 uA/um peak density
xreplica      replica_gate  replica_gate  drain_ref     vss  sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=3.56 nf=1  ad=1.0324 as=1.0324 pd=7.7    ps=7.7
* 0.4 uA/um, weak inversion, sits 0.17 to 0.32 V above the CS vdsat + 0.1 V
xdrain_ref    drain_ref     drain_ref     vss           vss  sky130_fd_pr__nfet_01v8        l=0.15 w=200  nf=20 ad=29     as=31.9   pd=205.8  ps=226.38

*------------------------------------------------------------------------------
* output
*------------------------------------------------------------------------------
* 1 uA/um, source follows the replica gate within 30 mV
xfollower     vdd           follower_gate casg          vss  sky130_fd_pr__nfet_05v0_nvt   l=0.9  w=80   nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
* four plates of 100 x 110 um, 78 pF at the low capacitance corner
xdecap        vss           casg          sky130_fd_pr__cap_mim_m3_1 w=100 l=110 m=4

.ends ustpa_casbuf
