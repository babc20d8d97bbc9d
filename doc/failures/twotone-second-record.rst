Two-tone second record from a wrong operating point
===================================================

The first level loop of the two-tone bench changed the source amplitudes with `alter`
and ran a second `tran`. The second record started from an operating point with the
input transformer's secondary at -10 V, and its spectrum held the wrong tones (the
output tones read -29 and -54 dBm instead of 1 dBm).

Fix: every record now starts with `reset` before the sources are altered, so each one
starts from a fresh DC operating point. The trim, compression and reference benches
follow the same pattern.

The first version of that loop was a `while` on a pass counter. When its vectors went
missing between plots, the counter never advanced and ngspice ran for over ten minutes
until it was stopped. The loop is now a `repeat` with a fixed count, and values that must
live across analyses are kept in control-language variables (set).
