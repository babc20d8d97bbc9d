ustpa S-parameter bench
*------------------------------------------------------------------------------
* sp.sp  S21, S11 and stability from 0.1 to 10 GHz
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/sp.inc
.end
