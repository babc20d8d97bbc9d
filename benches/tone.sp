ustpa tone bench
*------------------------------------------------------------------------------
* tone.sp  transient power gain at 2.44 GHz, -20 dBm
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/harness.inc
.include $ROOT/benches/tone.inc
.end
