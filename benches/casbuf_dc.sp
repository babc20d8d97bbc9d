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
iib     vddb   ib     60u
xdut    casg   ib     vddb   0      ustpa_casbuf
* the bias block's load on casg, which the follower also carries
iload   casg   0      160u

*------------------------------------------------------------------------------
* power stage with both sections on one gate source
*------------------------------------------------------------------------------
vgcs    gcs    0      0.75
xcore   vddpa  gcs    gcs    casg   0      ustpa_pa_core
iprobe  0      casg   dc 0   ac 1

.save all @m.xcore.xmmain.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1

* buffer levels
op
let head_follower = v(vddb) - v(casg) - @m.xdut.xfollower.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let head_sink = v(casg) - @m.xdut.xmirror_sink.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let follower_headroom_v = head_follower
if head_sink < head_follower
  let follower_headroom_v = head_sink
end
let stack_headroom_v = v(vddb) - v(xdut.follower_gate) - abs(@m.xdut.xpmos_stack.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i_casbuf = -i(vblock)*1e6
echo "casg_v = $&v(casg)"
echo "follower_headroom_v = $&follower_headroom_v"
echo "stack_headroom_v = $&stack_headroom_v"
echo "ib_pin_v = $&v(ib)"
echo "i_casbuf_ua = $&i_casbuf"

* CS drain at the quiescent and the peak stage current
dc vgcs 0.4 1.6 0.002
let icore = -i(vpa)
let vdsat_main = @m.xcore.xmmain.msky130_fd_pr__nfet_01v8[vdsat]
meas dc vg_q when icore=7.2m
meas dc vcs_q find v(xcore.s) when icore=7.2m
meas dc vcs_pk find v(xcore.s) when icore=45m
meas dc vdsat_pk find vdsat_main when icore=45m
let cs_margin = vcs_pk - vdsat_pk - 0.1
set vg_q = "$&vg_q"
echo "vcs_q_v = $&vcs_q"
echo "vcs_peak_v = $&vcs_pk"
echo "vdsat_cs_peak_v = $&vdsat_pk"
echo "cs_margin_v = $&cs_margin"

* impedance at the two-tone beat
alter vgcs dc = $vg_q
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
