ustpa tone bench, bonded
*------------------------------------------------------------------------------
* tone_package.sp  transient power gain at 2.44 GHz on bond wires
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/package.inc
.include $ROOT/benches/tone.inc
.end
