*------------------------------------------------------------------------------
* amplifier.inc  ustpa top level and its two levels
*------------------------------------------------------------------------------
.include ../netlist/ustpa_bias_level.spice
.include ../netlist/ustpa_rf_level.spice
.include ../netlist/ustpa_top.spice
