ustpa two-tone bench, 20 MHz spacing
*------------------------------------------------------------------------------
* twotone20.sp  IMD3 at 1 dBm per tone, 2.43 and 2.45 GHz
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc

Rsrc  src    rf_in 50
Rload rf_out 0     50

.param f_lo=2.43e9 f_hi=2.45e9 read_beats=2
.include $ROOT/benches/twotone.inc
.end
