*------------------------------------------------------------------------------
* twotone.inc  two-tone sources and level loop
*------------------------------------------------------------------------------
* Two tones in series, levels set below. The deck sets f_lo, f_hi and
* read_beats; the record is three beats and the last read_beats are read.
Vlo src_lo 0   dc 0 ac 1 sin(0 0 {f_lo})
Vhi src src_lo dc 0 ac 0 sin(0 0 {f_hi})
.csparam f_lo={f_lo}
.csparam f_hi={f_hi}
.csparam read_beats={read_beats}

.save v(rf_out)
.control
set target = 1.05
let beat = 1/(f_hi - f_lo)
let record = 3*beat
let window = read_beats*beat

*------------------------------------------------------------------------------
* first levels from the small-signal gain of each tone
*------------------------------------------------------------------------------
ac lin 3 $&f_lo $&f_hi
let gain = 4*mag(v(rf_out))^2
let pin = $target - 10*log10(gain)
let first_lo = pin[0]
let first_hi = pin[2]
set pin_lo = "$&first_lo"
set pin_hi = "$&first_hi"

*------------------------------------------------------------------------------
* two records, the second corrected tone by tone
*------------------------------------------------------------------------------
set pass = 0
repeat 2
  let amp_lo = 2*sqrt(2*50*1e-3*10^($pin_lo/10))
  let amp_hi = 2*sqrt(2*50*1e-3*10^($pin_hi/10))
  reset
  alter @vlo[sin] = [ 0 $&amp_lo $&f_lo ]
  alter @vhi[sin] = [ 0 $&amp_hi $&f_hi ]
  tran 5p $&record 0 5p
  let tstop = record
  let tstart = record - window
  let c_lo = v(rf_out)*cos(2*pi*f_lo*time)
  let s_lo = v(rf_out)*sin(2*pi*f_lo*time)
  let c_hi = v(rf_out)*cos(2*pi*f_hi*time)
  let s_hi = v(rf_out)*sin(2*pi*f_hi*time)
  meas tran ic_lo integ c_lo from=$&tstart to=$&tstop
  meas tran is_lo integ s_lo from=$&tstart to=$&tstop
  meas tran ic_hi integ c_hi from=$&tstart to=$&tstop
  meas tran is_hi integ s_hi from=$&tstart to=$&tstop
  let pout_lo = 10*log10((2*sqrt(ic_lo^2+is_lo^2)/window)^2/(2*50)/1e-3)
  let pout_hi = 10*log10((2*sqrt(ic_hi^2+is_hi^2)/window)^2/(2*50)/1e-3)
  echo "record $pass: pin $pin_lo $pin_hi dBm, pout $&pout_lo $&pout_hi dBm"
  let next_lo = $pin_lo + $target - pout_lo
  let next_hi = $pin_hi + $target - pout_hi
  set pin_lo = "$&next_lo"
  set pin_hi = "$&next_hi"
  set pass = 1
end

write twotone.raw v(rf_out)
.endc
