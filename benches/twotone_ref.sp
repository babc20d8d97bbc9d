ustpa two-tone reference bench
*------------------------------------------------------------------------------
* twotone_ref.sp  IMD3 with trimmed bias against one shared bias
*------------------------------------------------------------------------------
.include $ROOT/netlist/ustpa_bias_level.spice
.include $ROOT/netlist/ustpa_rf_level.spice
.include $ROOT/netlist/ustpa_top.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc

*==============================================================================
* Reference amplifier: the same levels with both gates fed from vb_main
*==============================================================================
.param code_ref=8
.param rbit0={code_ref-2*floor(code_ref/2)}
.param rbit1={floor(code_ref/2)-2*floor(code_ref/4)}
.param rbit2={floor(code_ref/4)-2*floor(code_ref/8)}
.param rbit3={floor(code_ref/8)-2*floor(code_ref/16)}
Vr0 rtie0 0 {rbit0*vdd_drv}
Vr1 rtie1 0 {rbit1*vdd_drv}
Vr2 rtie2 0 {rbit2*vdd_drv}
Vr3 rtie3 0 {rbit3*vdd_drv}
Rr0 rtie0 rcode0 1k
Rr1 rtie1 rcode1 1k
Rr2 rtie2 rcode2 1k
Rr3 rtie3 rcode3 1k
Iref_r vdd_drv riref 30u

Xr_biasing riref rcode0 rcode1 rcode2 rcode3 code_a0 code_a1 code_a2 code_a3
+          r_vbm r_vba r_vbd r_casg vdd_pa vdd_drv 0 ustpa_bias_level
Xr_rf      r_in r_out r_vbm r_vbm r_vbd r_casg vdd_pa vdd_drv 0 ustpa_rf_level
Rr_load    r_out 0 50

*==============================================================================
* Sources, one pair for each amplifier
*==============================================================================
Vlo src_lo 0   dc 0 ac 1 sin(0 0 2.40e9)
Vhi src src_lo dc 0 ac 0 sin(0 0 2.48e9)
Rsrc src rf_in 50
Rload rf_out 0 50
Vrlo rsrc_lo 0    dc 0 ac 0 sin(0 0 2.40e9)
Vrhi rsrc rsrc_lo dc 0 ac 0 sin(0 0 2.48e9)
Rrsrc rsrc r_in 50

.save v(rf_out) v(r_out) i(l.xdut.xrf.xt2.lp) i(l.xr_rf.xt2.lp)
.control
set target = 1.05
set beat = 12.5e-9

*------------------------------------------------------------------------------
* reference code: equal power-stage current
*------------------------------------------------------------------------------
let best_err = 1e3
op
let itrim = 1e3*abs(i(l.xdut.xrf.xt2.lp))
set itrim = "$&itrim"
set code = 0
set best = 0
repeat 16
  alterparam code_ref = $code
  reset
  op
  let iref_stage = 1e3*abs(i(l.xr_rf.xt2.lp))
  let err = abs(iref_stage - $itrim)
  if err < best_err
    let best_err = err
    set best = $code
    set best_ma = "$&iref_stage"
  end
  let next = $code + 1
  set code = "$&next"
end
alterparam code_ref = $best
echo "stage current $itrim mA trimmed, $best_ma mA with one bias at code $best"

*------------------------------------------------------------------------------
* levels from the small-signal gains, then one correction each
*------------------------------------------------------------------------------
reset
alter Vrlo ac=1
ac lin 3 2.40e9 2.48e9
let pin_t = $target - 10*log10(4*mag(v(rf_out))^2)
let pin_r = $target - 10*log10(4*mag(v(r_out))^2)
let first_tl = pin_t[0]
let first_th = pin_t[2]
let first_rl = pin_r[0]
let first_rh = pin_r[2]
set pt_lo = "$&first_tl"
set pt_hi = "$&first_th"
set pr_lo = "$&first_rl"
set pr_hi = "$&first_rh"

repeat 2
  reset
  let a_tl = 2*sqrt(2*50*1e-3*10^($pt_lo/10))
  let a_th = 2*sqrt(2*50*1e-3*10^($pt_hi/10))
  let a_rl = 2*sqrt(2*50*1e-3*10^($pr_lo/10))
  let a_rh = 2*sqrt(2*50*1e-3*10^($pr_hi/10))
  alter @vlo[sin] = [ 0 $&a_tl 2.40e9 ]
  alter @vhi[sin] = [ 0 $&a_th 2.48e9 ]
  alter @vrlo[sin] = [ 0 $&a_rl 2.40e9 ]
  alter @vrhi[sin] = [ 0 $&a_rh 2.48e9 ]
  tran 5p 37.5n 0 5p
  let tstart = 2*$beat
  let tstop = 3*$beat

  let vt = v(rf_out)
  let vr = v(r_out)
  let ct1 = vt*cos(2*pi*2.40e9*time)
  let st1 = vt*sin(2*pi*2.40e9*time)
  let ct2 = vt*cos(2*pi*2.48e9*time)
  let st2 = vt*sin(2*pi*2.48e9*time)
  let ct3 = vt*cos(2*pi*2.32e9*time)
  let st3 = vt*sin(2*pi*2.32e9*time)
  let ct4 = vt*cos(2*pi*2.56e9*time)
  let st4 = vt*sin(2*pi*2.56e9*time)
  let cr1 = vr*cos(2*pi*2.40e9*time)
  let sr1 = vr*sin(2*pi*2.40e9*time)
  let cr2 = vr*cos(2*pi*2.48e9*time)
  let sr2 = vr*sin(2*pi*2.48e9*time)
  let cr3 = vr*cos(2*pi*2.32e9*time)
  let sr3 = vr*sin(2*pi*2.32e9*time)
  let cr4 = vr*cos(2*pi*2.56e9*time)
  let sr4 = vr*sin(2*pi*2.56e9*time)
  meas tran at1 integ ct1 from=$&tstart to=$&tstop
  meas tran bt1 integ st1 from=$&tstart to=$&tstop
  meas tran at2 integ ct2 from=$&tstart to=$&tstop
  meas tran bt2 integ st2 from=$&tstart to=$&tstop
  meas tran at3 integ ct3 from=$&tstart to=$&tstop
  meas tran bt3 integ st3 from=$&tstart to=$&tstop
  meas tran at4 integ ct4 from=$&tstart to=$&tstop
  meas tran bt4 integ st4 from=$&tstart to=$&tstop
  meas tran ar1 integ cr1 from=$&tstart to=$&tstop
  meas tran br1 integ sr1 from=$&tstart to=$&tstop
  meas tran ar2 integ cr2 from=$&tstart to=$&tstop
  meas tran br2 integ sr2 from=$&tstart to=$&tstop
  meas tran ar3 integ cr3 from=$&tstart to=$&tstop
  meas tran br3 integ sr3 from=$&tstart to=$&tstop
  meas tran ar4 integ cr4 from=$&tstart to=$&tstop
  meas tran br4 integ sr4 from=$&tstart to=$&tstop

  * output power of each tone, dBm into 50 ohm
  let scale = 2/$beat
  let pt1 = 10*log10((scale^2)*(at1^2+bt1^2)/100/1e-3)
  let pt2 = 10*log10((scale^2)*(at2^2+bt2^2)/100/1e-3)
  let pr1 = 10*log10((scale^2)*(ar1^2+br1^2)/100/1e-3)
  let pr2 = 10*log10((scale^2)*(ar2^2+br2^2)/100/1e-3)
  let imd3_trim = max(10*log10((at3^2+bt3^2)/(at1^2+bt1^2)), 10*log10((at4^2+bt4^2)/(at2^2+bt2^2)))
  let imd3_ref = max(10*log10((ar3^2+br3^2)/(ar1^2+br1^2)), 10*log10((ar4^2+br4^2)/(ar2^2+br2^2)))
  echo "trimmed: $&pt1 $&pt2 dBm, $&imd3_trim dBc; one bias: $&pr1 $&pr2 dBm, $&imd3_ref dBc"

  let n_tl = $pt_lo + $target - pt1
  let n_th = $pt_hi + $target - pt2
  let n_rl = $pr_lo + $target - pr1
  let n_rh = $pr_hi + $target - pr2
  set pt_lo = "$&n_tl"
  set pt_hi = "$&n_th"
  set pr_lo = "$&n_rl"
  set pr_hi = "$&n_rh"
end

let mgtr_gain_db = imd3_ref - imd3_trim
echo "imd3_trim_dbc = $&imd3_trim"
echo "imd3_ref_dbc = $&imd3_ref"
echo "mgtr_gain_db = $&mgtr_gain_db"
.endc
.end
