ustpa supply-step bench
*------------------------------------------------------------------------------
* supply_step.sp  100 mV step on the bonded power-stage supply
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/package.inc

* 2.44 GHz source, silent for the quiescent run
Vsrc src 0 dc 0 ac 1 sin(0 0 2.44e9)
Rsrc src rf_in 50
Rload rf_out 0 50

* Tighter than the default 1e-3, which let the tone run drift by 0.13 % in
* output amplitude (a jump near 88 ns at ss_3v0_m20, with no step at all),
* several times the 0.02 % band in which the output is read.
.options reltol=1e-4

.save v(vdd_pa) v(pad_vdd_pa) v(pad_vss_pa) v(rf_out)
.save v(xdut.casg) v(xdut.vb_main) v(xdut.vb_aux) v(xdut.vb_drv)
.control
let step_at = 20e-9
let record = 170e-9

* Vpa of pins.inc is a plain DC source. Its PWL is set here from the
* corner's own level, so the other benches keep their DC supply.
let vdd_low = @vpa[dc]
let vdd_high = vdd_low + 0.1
let rise = step_at + 1e-9
let hold = record + 1e-9

* emf for 1 dBm out, from the small-signal gain. It is kept in a shell
* variable because the ac plot is out of reach once a transient has run.
ac lin 1 2.44e9 2.44e9
let tone_out = sqrt(2*50*1e-3*10^(0.1))
let tone_emf = tone_out/mag(v(rf_out))
echo "tone_emf_v = $&tone_emf"
set tone_emf = "$&tone_emf"

* quiescent
alter @vpa[pwl] = [ 0 $&vdd_low $&step_at $&vdd_low $&rise $&vdd_high $&hold $&vdd_high ]
tran 10p $&record 0 10p
let vdd_chip = v(pad_vdd_pa) - v(pad_vss_pa)
write supply_step.raw v(vdd_pa) vdd_chip v(xdut.casg) v(xdut.vb_main) v(xdut.vb_aux) v(xdut.vb_drv) v(rf_out)

* 2.44 GHz tone at 1 dBm out, appended as the second plot. Reset first,
* because without it the second operating point failed gmin stepping and
* converged to a false solution (drain near -0.2 V) at ss_3v0_m20.
reset
alter @vpa[pwl] = [ 0 $&vdd_low $&step_at $&vdd_low $&rise $&vdd_high $&hold $&vdd_high ]
alter @vsrc[sin] = [ 0 $tone_emf 2.44e9 ]
tran 5p $&record 0 5p
let vdd_chip = v(pad_vdd_pa) - v(pad_vss_pa)
set appendwrite
write supply_step.raw v(vdd_pa) vdd_chip v(xdut.casg) v(xdut.vb_main) v(xdut.vb_aux) v(xdut.vb_drv) v(rf_out)
.endc
.end
