ustpa settling bench
*------------------------------------------------------------------------------
* settling.sp  output phasor after a step to the two-tone envelope peak
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc

* 2.44 GHz carrier under a stepped envelope (emf), levels set below
Venv env 0 dc 0 pwl(0 0 1n 0)
Bsrc carrier 0 v = v(env)*sin(2*pi*2.44e9*time)
Vac  src carrier dc 0 ac 1
Rsrc src rf_in 50
Rload rf_out 0 50

.save v(rf_out) v(env) v(xdut.xrf.g_main) v(xdut.xrf.g_aux) v(xdut.vb_main) v(xdut.vb_aux) v(xdut.casg)
.control
let step_at = 8e-9
let record = 96e-9

* envelope peak of two tones at 1.05 dBm each, from the small-signal gain
ac lin 1 2.44e9 2.44e9
let tone_out = sqrt(2*50*1e-3*10^(0.105))
let peak_emf = 2*tone_out/mag(v(rf_out))
let small_emf = 0.005
let rise = step_at + 0.2e-9
let hold = record + 1e-9
alter @venv[pwl] = [ 0 $&small_emf $&step_at $&small_emf $&rise $&peak_emf $&hold $&peak_emf ]
echo "peak_emf_v = $&peak_emf"

tran 5p $&record 0 5p
write settling.raw v(rf_out) v(env) v(xdut.xrf.g_main) v(xdut.xrf.g_aux) v(xdut.vb_main) v(xdut.vb_aux) v(xdut.casg)
.endc
.end
