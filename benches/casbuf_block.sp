casbuf_block: cascode-gate bias buffer impedance at the two-tone beat
*------------------------------------------------------------------------------
* casbuf_block.sp  casg impedance of the drawn buffer
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
vblock  vddb   0      {vdd}
vpa     vddpa  0      {vdd}
iib     vddb   ib     60u
xdut    casg   ib     vddb   0      ustpa_casbuf

*------------------------------------------------------------------------------
* common-gate device at its quiescent current
*------------------------------------------------------------------------------
xcg     vddpa  casg   cs     0      sky130_fd_pr__nfet_g5v0d10v5 l=0.5  w=2000 nf=200 ad=290   as=292.9 pd=2058   ps=2078.58
isink   cs     0      7.2m
iprobe  0      casg   dc 0   ac 1

.control
set num_threads=1
op
echo "casg_v = $&v(casg)"
ac lin 1 80meg 80meg
let zout = mag(v(casg))
echo "zout_80m_ohm = $&zout"
.endc

.end
