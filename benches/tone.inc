*------------------------------------------------------------------------------
* tone.inc  source, load and gain of the tone benches
*------------------------------------------------------------------------------
* 50 ohm source, level set below
Vsrc src 0 dc 0 sin(0 0 2.44e9)
Rsrc src rf_in 50
Rload rf_out 0 50

.save v(rf_out)
.control
let pin_dbm = -20
let vamp = 2*sqrt(2*50*1e-3*10^(pin_dbm/10))
alter @vsrc[sin] = [ 0 $&vamp 2.44e9 ]
tran 5p 20n 0 5p

* fundamental over the last 24 periods
let tstop = 20n
let tstart = tstop - 24/2.44e9
let vc = v(rf_out)*cos(2*pi*2.44e9*time)
let vs = v(rf_out)*sin(2*pi*2.44e9*time)
meas tran ic integ vc from=$&tstart to=$&tstop
meas tran is integ vs from=$&tstart to=$&tstop
let amp = 2*sqrt(ic^2+is^2)/(tstop-tstart)
let pout_dbm = 10*log10(amp^2/(2*50)/1e-3)
let gain_db = pout_dbm - pin_dbm
echo "pout_dbm = $&pout_dbm"
echo "gain_db = $&gain_db"
.endc
