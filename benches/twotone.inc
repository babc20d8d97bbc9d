*------------------------------------------------------------------------------
* twotone.inc  two-tone sources and level loop
*------------------------------------------------------------------------------
* The deck sets f_lo, f_hi and read_beats. The sources, the first levels and
* one record come from the files beside this one, which the trim and reference
* benches share; they are found from this file's folder, from any run folder.
.include twotone_sources.inc

.control
.include twotone_levels.inc

*------------------------------------------------------------------------------
* two records, the second corrected tone by tone
*------------------------------------------------------------------------------
set pass = 0
repeat 2
  .include twotone_record.inc
  echo "record $pass: pin $pin_lo $pin_hi dBm, pout $&pout_lo $&pout_hi dBm, imd3 $&imd3 dBc"
  let next_lo = $pin_lo + $target - pout_lo
  let next_hi = $pin_hi + $target - pout_hi
  set pin_lo = "$&next_lo"
  set pin_hi = "$&next_hi"
  set pass = 1
end

write twotone.raw v(rf_out)
.endc
