ustpa compression bench, bonded
*------------------------------------------------------------------------------
* compression_package.sp  2.44 GHz ramp, OP1dB and PAE on bond wires
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/package.inc
.include $ROOT/benches/compression.inc
.end
