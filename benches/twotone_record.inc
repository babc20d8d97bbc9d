*------------------------------------------------------------------------------
* twotone_record.inc  one two-tone record at the set levels
*------------------------------------------------------------------------------
* Control fragment, included inside .control after twotone_levels.inc. One
* record at pin_lo and pin_hi (dBm) from a fresh operating point, read at
* rf_out by twotone_measure.inc.
let amp_lo = 2*sqrt(2*50*1e-3*10^($pin_lo/10))
let amp_hi = 2*sqrt(2*50*1e-3*10^($pin_hi/10))
reset
alter @vlo[sin] = [ 0 $&amp_lo $&f_lo ]
alter @vhi[sin] = [ 0 $&amp_hi $&f_hi ]
tran 5p $&record 0 5p

* tones and products at the output
let vout = v(rf_out)
.include twotone_measure.inc
