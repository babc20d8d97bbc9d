*------------------------------------------------------------------------------
* twotone_measure.inc  tones and IMD3 of one two-tone record
*------------------------------------------------------------------------------
* Control fragment, included after a transient of twotone_levels.inc's record
* length. It reads the vector vout over the last window and leaves pout_lo and
* pout_hi (dBm), imd3_lo and imd3_hi at 2f1-f2 and 2f2-f1 (dBc), and the
* worse of the two in imd3.

* phasors over the read window
let tstop = record
let tstart = record - window
let c_lo = vout*cos(2*pi*f_lo*time)
let s_lo = vout*sin(2*pi*f_lo*time)
let c_hi = vout*cos(2*pi*f_hi*time)
let s_hi = vout*sin(2*pi*f_hi*time)
let c_lo3 = vout*cos(2*pi*(2*f_lo - f_hi)*time)
let s_lo3 = vout*sin(2*pi*(2*f_lo - f_hi)*time)
let c_hi3 = vout*cos(2*pi*(2*f_hi - f_lo)*time)
let s_hi3 = vout*sin(2*pi*(2*f_hi - f_lo)*time)
meas tran ic_lo integ c_lo from=$&tstart to=$&tstop
meas tran is_lo integ s_lo from=$&tstart to=$&tstop
meas tran ic_hi integ c_hi from=$&tstart to=$&tstop
meas tran is_hi integ s_hi from=$&tstart to=$&tstop
meas tran ic_lo3 integ c_lo3 from=$&tstart to=$&tstop
meas tran is_lo3 integ s_lo3 from=$&tstart to=$&tstop
meas tran ic_hi3 integ c_hi3 from=$&tstart to=$&tstop
meas tran is_hi3 integ s_hi3 from=$&tstart to=$&tstop

* tone powers into 50 ohm and IMD3 against each product's own tone
let pout_lo = 10*log10((2*sqrt(ic_lo^2+is_lo^2)/window)^2/(2*50)/1e-3)
let pout_hi = 10*log10((2*sqrt(ic_hi^2+is_hi^2)/window)^2/(2*50)/1e-3)
let imd3_lo = 10*log10((ic_lo3^2+is_lo3^2)/(ic_lo^2+is_lo^2))
let imd3_hi = 10*log10((ic_hi3^2+is_hi3^2)/(ic_hi^2+is_hi^2))
let imd3 = max(imd3_lo, imd3_hi)
