Unequal trim halves from DIBL in the offset current
===================================================

The offset current that feeds the trim strings was first made by devices at L 0.15 um.
Their drain voltages differ between the source and sink copies, and drain-induced
barrier lowering made the upper half of the main trim 12 % smaller than the lower half
at ss_3v0_m20.

Fix: the offset-current devices are at L 0.5 um. The two halves now match within about
1.5 %.
