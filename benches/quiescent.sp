ustpa quiescent bench
*------------------------------------------------------------------------------
* quiescent.sp  supply power with no RF, from a transient
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc

* source present and silent, so the input sees its usual termination
Vsrc src 0 dc 0
Rsrc src rf_in 50
Rload rf_out 0 50

.save i(Vpa) i(Vdrv) v(vdd_pa) v(vdd_drv)
.control
tran 0.1n 200n
meas tran ipa avg i(Vpa) from=100n to=200n
meas tran idrv avg i(Vdrv) from=100n to=200n
let pq_mw = 1e3*(-ipa*v(vdd_pa)[0] - idrv*v(vdd_drv)[0])
let ipa_ma = -1e3*ipa
let idrv_ma = -1e3*idrv
echo "ipa_ma = $&ipa_ma"
echo "idrv_ma = $&idrv_ma"
echo "pq_mw = $&pq_mw"
.endc
.end
