*------------------------------------------------------------------------------
* compression.inc  ramp, OP1dB and PAE of the compression benches
*------------------------------------------------------------------------------
Vsrc src 0 dc 0 sin(0 0 2.44e9)
Rsrc src rf_in 50
Rload rf_out 0 50

.save v(rf_out) v(rf_in) v(xdut.xrf.g_main) i(Vpa) i(Vdrv) v(vdd_pa) v(vdd_drv) v(xdut.xrf.d) v(xdut.casg) v(xdut.xrf.xcore.s) v(xdut.xrf.drv)
+ v(pad_vss_pa) v(pad_vss_drv)
.control
set period = 409.836e-12
set table = compression.txt
echo "pin_dbm pout_dbm pdc_mw vds_cs_min_v vds_cs_peak_v vds_drv_peak_v vgd_cg_peak_v drive_gain_db stage_gain_db drive_comp_db stage_comp_db" > $table

*------------------------------------------------------------------------------
* ramp: one small-signal step, then seven 1 dB steps around the expected knee
*------------------------------------------------------------------------------
* The knee is placed from the first step's gain and an expected OP1dB of
* 16 dBm, so that the 1 dB point falls inside the 1 dB steps at every corner
* and crossing. At 15.5 dBm the 25-finger driver's stage stayed short of 1 dB
* at the top step at three crossings.
set pin = -25
set step = 0
repeat 8
  reset
  let amp = 2*sqrt(2*50*1e-3*10^($pin/10))
  alter @vsrc[sin] = [ 0 $&amp 2.44e9 ]
  tran 5p 10n 0 5p
  let tstop = 10n
  let tstart = tstop - 12*$period
  let vc = v(rf_out)*cos(2*pi*2.44e9*time)
  let vs = v(rf_out)*sin(2*pi*2.44e9*time)
  let vgd = v(xdut.xrf.d) - v(xdut.casg)
  let vcs = v(xdut.xrf.xcore.s) - v(pad_vss_pa)
  let vdrv = v(xdut.xrf.drv) - v(pad_vss_drv)
  let gc = v(xdut.xrf.g_main)*cos(2*pi*2.44e9*time)
  let gs = v(xdut.xrf.g_main)*sin(2*pi*2.44e9*time)
  let rc = v(rf_in)*cos(2*pi*2.44e9*time)
  let rs = v(rf_in)*sin(2*pi*2.44e9*time)
  meas tran ic integ vc from=$&tstart to=$&tstop
  meas tran is integ vs from=$&tstart to=$&tstop
  meas tran igc integ gc from=$&tstart to=$&tstop
  meas tran igs integ gs from=$&tstart to=$&tstop
  meas tran irc integ rc from=$&tstart to=$&tstop
  meas tran irs integ rs from=$&tstart to=$&tstop
  meas tran ipa avg i(Vpa) from=$&tstart to=$&tstop
  meas tran idrv avg i(Vdrv) from=$&tstart to=$&tstop
  meas tran vcs_min min vcs from=$&tstart to=$&tstop
  meas tran vcs_max max vcs from=$&tstart to=$&tstop
  meas tran vdrv_max max vdrv from=$&tstart to=$&tstop
  meas tran vgd_max max vgd from=$&tstart to=$&tstop
  let amp_out = 2*sqrt(ic^2+is^2)/(tstop-tstart)
  let pout = 10*log10(amp_out^2/(2*50)/1e-3)
  let pdc = 1e3*(-ipa*v(vdd_pa)[0] - idrv*v(vdd_drv)[0])

  * gate swing over input swing, and output over gate swing
  let amp_gate = 2*sqrt(igc^2+igs^2)/(tstop-tstart)
  let amp_in = 2*sqrt(irc^2+irs^2)/(tstop-tstart)
  let drive_gain = 20*log10(amp_gate/amp_in)
  let stage_gain = 20*log10(amp_out/amp_gate)
  if $step = 0
    set drive_small = "$&drive_gain"
    set stage_small = "$&stage_gain"
  end
  let drive_comp = $drive_small - drive_gain
  let stage_comp = $stage_small - stage_gain
  echo "$pin $&pout $&pdc $&vcs_min $&vcs_max $&vdrv_max $&vgd_max $&drive_gain $&stage_gain $&drive_comp $&stage_comp" >> $table
  if $step = 0
    let knee = 16.0 - (pout - $pin) + 1
    let first = knee - 5
    set pin = "$&first"
  else
    let next = $pin + 1
    set pin = "$&next"
  end
  set step = 1
end
.endc
