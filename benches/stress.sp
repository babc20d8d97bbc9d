ustpa device stress bench
*------------------------------------------------------------------------------
* stress.sp  device currents and voltages near compression, schematic only
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc

Vsrc src 0 dc 0 sin(0 0 2.44e9)
Rsrc src rf_in 50
Rload rf_out 0 50

* Device probes need the schematic, because an extracted core renumbers and
* splits its devices.
.save v(rf_out) v(xdut.xrf.d) v(xdut.casg) v(xdut.xrf.xcore.s) v(xdut.xrf.drv)
.save @m.xdut.xrf.xcore.xmcg.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xrf.xcore.xmmain.msky130_fd_pr__nfet_01v8[vdsat]
.control
set period = 409.836e-12

*------------------------------------------------------------------------------
* three levels through the compression region
*------------------------------------------------------------------------------
set level = 0
foreach pin -9 -6 -3
  reset
  let amp = 2*sqrt(2*50*1e-3*10^($pin/10))
  alter @vsrc[sin] = [ 0 $&amp 2.44e9 ]
  tran 5p 10n 0 5p
  let tstop = 10n
  let tstart = tstop - 12*$period
  let vc = v(rf_out)*cos(2*pi*2.44e9*time)
  let vs = v(rf_out)*sin(2*pi*2.44e9*time)
  let idcg = @m.xdut.xrf.xcore.xmcg.msky130_fd_pr__nfet_g5v0d10v5[id]
  let margin = v(xdut.xrf.xcore.s) - @m.xdut.xrf.xcore.xmmain.msky130_fd_pr__nfet_01v8[vdsat]
  let vgd = v(xdut.xrf.d) - v(xdut.casg)
  meas tran ic integ vc from=$&tstart to=$&tstop
  meas tran is integ vs from=$&tstart to=$&tstop
  meas tran id_max max idcg from=$&tstart to=$&tstop
  meas tran margin_min min margin from=$&tstart to=$&tstop
  meas tran vgd_max max vgd from=$&tstart to=$&tstop
  meas tran vdrv_max max v(xdut.xrf.drv) from=$&tstart to=$&tstop
  let pout = 10*log10((2*sqrt(ic^2+is^2)/(tstop-tstart))^2/(2*50)/1e-3)
  let idpk = 1e3*id_max
  echo "pout_dbm_$level = $&pout"
  echo "id_peak_ma_$level = $&idpk"
  echo "cs_vdsat_margin_v_$level = $&margin_min"
  echo "vgd_cg_peak_v_$level = $&vgd_max"
  echo "vds_drv_peak_v_$level = $&vdrv_max"
  let next = $level + 1
  set level = "$&next"
end
.endc
.end
