ustpa compression bench
*------------------------------------------------------------------------------
* compression.sp  eight-step 2.44 GHz ramp, OP1dB and PAE
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/compression.inc
.end
