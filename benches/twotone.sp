ustpa two-tone bench
*------------------------------------------------------------------------------
* twotone.sp  IMD3 at 1 dBm per tone, 2.40 and 2.48 GHz
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc

Rsrc  src    rf_in 50
Rload rf_out 0     50

.param f_lo=2.40e9 f_hi=2.48e9 read_beats=1
.include $ROOT/benches/twotone.inc
.end
