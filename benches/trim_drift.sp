ustpa trim drift
*------------------------------------------------------------------------------
* trim_drift.sp  best aux code at one corner against the trimmed code
*------------------------------------------------------------------------------
.include $ROOT/netlist/ustpa_bias_level.spice
.include $ROOT/netlist/ustpa_rf_level.spice
.include $ROOT/netlist/ustpa_top.spice
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc
.csparam code_trimmed={code_aux}

Vlo src_lo 0   dc 0 ac 1 sin(0 0 2.40e9)
Vhi src src_lo dc 0 ac 0 sin(0 0 2.48e9)
Rsrc src rf_in 50
Rload rf_out 0 50

.save v(rf_out)
.control
set target = 1.05
set beat = 12.5e-9
let trimmed = code_trimmed
set trimmed = "$&trimmed"

*------------------------------------------------------------------------------
* levels at the trimmed code, held for the whole sweep
*------------------------------------------------------------------------------
ac lin 3 2.40e9 2.48e9
let gain = 4*mag(v(rf_out))^2
let pin = $target - 10*log10(gain)
let amp = 2*sqrt(2*50*1e-3*10^(pin/10))
let amp_lo = amp[0]
let amp_hi = amp[2]
set amp_lo = "$&amp_lo"
set amp_hi = "$&amp_hi"

*------------------------------------------------------------------------------
* aux code sweep, one record a code
*------------------------------------------------------------------------------
* Four steps either side of the trimmed code, the span that the ladder is
* meant to cover, clipped to the code range.
let first = $trimmed - 4
let last = $trimmed + 4
if first < 0
  let first = 0
end
if last > 15
  let last = 15
end
let count = last - first + 1
set code = "$&first"
set first = "$&first"
set count = "$&count"
set best_aux = $first
set best_imd3 = 0
set trimmed_imd3 = 0
repeat $count
  alterparam code_aux = $code
  reset
  alter @vlo[sin] = [ 0 $amp_lo 2.40e9 ]
  alter @vhi[sin] = [ 0 $amp_hi 2.48e9 ]
  tran 5p 37.5n 0 5p
  let tstart = 2*$beat
  let tstop = 3*$beat
  let vout = v(rf_out)
  let c_lo = vout*cos(2*pi*2.40e9*time)
  let s_lo = vout*sin(2*pi*2.40e9*time)
  let c_hi = vout*cos(2*pi*2.48e9*time)
  let s_hi = vout*sin(2*pi*2.48e9*time)
  let c_l3 = vout*cos(2*pi*2.32e9*time)
  let s_l3 = vout*sin(2*pi*2.32e9*time)
  let c_h3 = vout*cos(2*pi*2.56e9*time)
  let s_h3 = vout*sin(2*pi*2.56e9*time)
  meas tran a1 integ c_lo from=$&tstart to=$&tstop
  meas tran b1 integ s_lo from=$&tstart to=$&tstop
  meas tran a2 integ c_hi from=$&tstart to=$&tstop
  meas tran b2 integ s_hi from=$&tstart to=$&tstop
  meas tran a3 integ c_l3 from=$&tstart to=$&tstop
  meas tran b3 integ s_l3 from=$&tstart to=$&tstop
  meas tran a4 integ c_h3 from=$&tstart to=$&tstop
  meas tran b4 integ s_h3 from=$&tstart to=$&tstop
  let imd3 = max(10*log10((a3^2+b3^2)/(a1^2+b1^2)), 10*log10((a4^2+b4^2)/(a2^2+b2^2)))
  echo "aux code $code: imd3 $&imd3 dBc"
  if $code = $first
    set best_imd3 = "$&imd3"
  end
  if imd3 < $best_imd3
    set best_imd3 = "$&imd3"
    set best_aux = $code
  end
  if $code = $trimmed
    set trimmed_imd3 = "$&imd3"
  end
  let next = $code + 1
  set code = "$&next"
end

let drift = $best_aux - $trimmed
let cost = $trimmed_imd3 - $best_imd3
echo "code_aux_trimmed = $trimmed"
echo "code_aux_best = $best_aux"
echo "code_drift_lsb = $&drift"
echo "imd3_trimmed_dbc = $trimmed_imd3"
echo "imd3_best_dbc = $best_imd3"
echo "drift_cost_db = $&cost"
.endc
.end
