casbuf_dc: cascode-gate bias buffer, DC levels and impedance
*------------------------------------------------------------------------------
* casbuf_dc.sp  cascode-gate bias buffer levels and impedance
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
* The bias source hangs on the block's own supply, so i(vblock) is the block
* current plus ib.
vblock  vddb   0      {vdd}
vpa     vddpa  0      {vdd}  ac 0
iib     vddb   ib     40u
xdut    casg   ib     vddb   0      ustpa_casbuf

*------------------------------------------------------------------------------
* common-gate device on a sink
*------------------------------------------------------------------------------
xcg     vddpa  casg   cs     0      sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=2000 nf=200 ad=290   as=292.9 pd=2058   ps=2078.58
isink   cs     0      11m
iprobe  0      casg   dc 0   ac 1

*------------------------------------------------------------------------------
* CS section at its peak gate voltage
*------------------------------------------------------------------------------
vgcs    gcs    0      1.3
vdcs    dcs    0      0.6
xcs     dcs    gcs    0      0      sky130_fd_pr__nfet_01v8        l=0.15 w=256  nf=64  ad=37.12 as=38.28 pd=274.56 ps=283.14

.control
set num_threads=1

* quiescent
op
let head_follower = v(vddb) - v(casg) - @m.xdut.xfollower.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let head_sink = v(casg) - @m.xdut.xmirror_sink.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let follower_headroom_v = head_follower
if head_sink < head_follower
  let follower_headroom_v = head_sink
end
let stack_headroom_v = v(vddb) - v(xdut.follower_gate) - abs(@m.xdut.xpmos_stack.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let vdsat_cs = @m.xcs.msky130_fd_pr__nfet_01v8[vdsat]
let i_casbuf = -i(vblock)*1e6
set vdsat_cs = $&vdsat_cs
echo "casg_v = $&v(casg)"
echo "vcs_q_v = $&v(cs)"
echo "vdsat_cs_peak_v = $&vdsat_cs"
echo "follower_headroom_v = $&follower_headroom_v"
echo "stack_headroom_v = $&stack_headroom_v"
echo "ib_pin_v = $&v(ib)"
echo "i_casbuf_ua = $&i_casbuf"

* peak current
alter isink dc = 45m
op
let cs_margin = v(cs) - $vdsat_cs - 0.1
echo "vcs_peak_v = $&v(cs)"
echo "cs_margin_v = $&cs_margin"

* impedance at the two-tone beat
alter isink dc = 11m
ac lin 1 80meg 80meg
let zout = mag(v(casg))
echo "zout_80m_ohm = $&zout"

* drain swing through the gate-drain capacitance
alter @iprobe[acmag] = 0
alter @vpa[acmag] = 1.7
ac lin 1 2.44g 2.44g
let ripple = mag(v(casg))*1e3
echo "casg_ripple_2g44_mv = $&ripple"
.endc

.end
