*------------------------------------------------------------------------------
* twotone_sources.inc  two-tone sources of the whole amplifier
*------------------------------------------------------------------------------
* Two tones in series into node src, levels set by twotone_record.inc. The
* deck sets f_lo, f_hi and read_beats and adds Rsrc from src to rf_in.
Vlo src_lo 0   dc 0 ac 1 sin(0 0 {f_lo})
Vhi src src_lo dc 0 ac 0 sin(0 0 {f_hi})
.csparam f_lo={f_lo}
.csparam f_hi={f_hi}
.csparam read_beats={read_beats}

.save v(rf_out)
