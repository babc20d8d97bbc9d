ustpa trim drift
*------------------------------------------------------------------------------
* trim_drift.sp  best aux code at one corner against the trimmed code
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc
.csparam code_trimmed={code_aux}

* two tones, one beat read at the end of three
.param f_lo=2.40e9 f_hi=2.48e9 read_beats=1
.include $ROOT/benches/twotone_sources.inc
Rsrc src rf_in 50
Rload rf_out 0 50

.control
let trimmed = code_trimmed
set trimmed = "$&trimmed"

*------------------------------------------------------------------------------
* levels at the trimmed code, held for the whole sweep
*------------------------------------------------------------------------------
.include $ROOT/benches/twotone_levels.inc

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
  .include $ROOT/benches/twotone_record.inc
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
