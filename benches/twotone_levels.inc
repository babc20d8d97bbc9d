*------------------------------------------------------------------------------
* twotone_levels.inc  first two-tone levels from the small-signal gain
*------------------------------------------------------------------------------
* Control fragment, included inside .control after twotone_sources.inc. It
* sets target, pin_lo and pin_hi (dBm per tone) and keeps beat, record and
* window (s) in the const plot, where every later plot finds them; the record
* is three beats and the last read_beats are read.
setplot const
set target = 1.05
let beat = 1/(f_hi - f_lo)
let record = 3*beat
let window = read_beats*beat

ac lin 3 $&f_lo $&f_hi
let gain = 4*mag(v(rf_out))^2
let pin = $target - 10*log10(gain)
let first_lo = pin[0]
let first_hi = pin[2]
set pin_lo = "$&first_lo"
set pin_hi = "$&first_hi"
