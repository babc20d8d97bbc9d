ustpa S-parameter bench, bonded
*------------------------------------------------------------------------------
* sp_package.sp  S21, S11 and stability on bond wires
*------------------------------------------------------------------------------
.include $ROOT/benches/amplifier.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/package.inc
.include $ROOT/benches/sp.inc
.end
