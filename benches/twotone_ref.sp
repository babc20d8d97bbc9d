ustpa two-tone reference bench
*------------------------------------------------------------------------------
* twotone_ref.sp  IMD3 with trimmed bias against one shared bias
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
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
Xr_rf      r_in r_out r_vbm r_vbm r_vbd r_casg vdd_pa vdd_drv 0 0 0 ustpa_rf_level
Rr_load    r_out 0 50

*==============================================================================
* Sources, one pair for each amplifier
*==============================================================================
.param f_lo=2.40e9 f_hi=2.48e9 read_beats=1
.include $ROOT/benches/twotone_sources.inc
Rsrc src rf_in 50
Rload rf_out 0 50
Vrlo rsrc_lo 0    dc 0 ac 0 sin(0 0 {f_lo})
Vrhi rsrc rsrc_lo dc 0 ac 0 sin(0 0 {f_hi})
Rrsrc rsrc r_in 50

.save v(r_out) i(l.xdut.xrf.xt2.lp) i(l.xr_rf.xt2.lp)
.control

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
.include $ROOT/benches/twotone_levels.inc
let pin_r = $target - 10*log10(4*mag(v(r_out))^2)
let first_rl = pin_r[0]
let first_rh = pin_r[2]
set pr_lo = "$&first_rl"
set pr_hi = "$&first_rh"

repeat 2
  reset
  let a_tl = 2*sqrt(2*50*1e-3*10^($pin_lo/10))
  let a_th = 2*sqrt(2*50*1e-3*10^($pin_hi/10))
  let a_rl = 2*sqrt(2*50*1e-3*10^($pr_lo/10))
  let a_rh = 2*sqrt(2*50*1e-3*10^($pr_hi/10))
  alter @vlo[sin] = [ 0 $&a_tl $&f_lo ]
  alter @vhi[sin] = [ 0 $&a_th $&f_hi ]
  alter @vrlo[sin] = [ 0 $&a_rl $&f_lo ]
  alter @vrhi[sin] = [ 0 $&a_rh $&f_hi ]
  tran 5p $&record 0 5p

  * tones and products of each amplifier from the one record
  let vout = v(rf_out)
  .include $ROOT/benches/twotone_measure.inc
  let pt1 = pout_lo
  let pt2 = pout_hi
  let imd3_trim = imd3
  let vout = v(r_out)
  .include $ROOT/benches/twotone_measure.inc
  let pr1 = pout_lo
  let pr2 = pout_hi
  let imd3_ref = imd3
  echo "trimmed: $&pt1 $&pt2 dBm, $&imd3_trim dBc; one bias: $&pr1 $&pr2 dBm, $&imd3_ref dBc"

  let n_tl = $pin_lo + $target - pt1
  let n_th = $pin_hi + $target - pt2
  let n_rl = $pr_lo + $target - pr1
  let n_rh = $pr_hi + $target - pr2
  set pin_lo = "$&n_tl"
  set pin_hi = "$&n_th"
  set pr_lo = "$&n_rl"
  set pr_hi = "$&n_rh"
end

let mgtr_gain_db = imd3_ref - imd3_trim
echo "imd3_trim_dbc = $&imd3_trim"
echo "imd3_ref_dbc = $&imd3_ref"
echo "mgtr_gain_db = $&mgtr_gain_db"
.endc
.end
