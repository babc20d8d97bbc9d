Buffer tap rings too narrow for thick oxide
===========================================

The first layout of ustpa_casbuf drew the substrate rings around the thick-oxide and native
devices with the kit's Magic helper for a high-voltage substrate ring. That helper paints a
tap only 0.17 um wide, and the thick-oxide layer that Magic writes around it came out 0.54 um
wide along the top of three rings. KLayout's deck reported hvi.1 (0.6 um minimum width) once on
each of them.

Fix: the layout script now paints the ring's tap diffusion 0.29 um wide, as the kit's device
generator does for its own guard rings, before the helper draws the contacts. The thick-oxide
layer is then 0.66 um wide and DRC is clean.

The same run reported two metal 1 slivers (m1.1) where a dummy's gate strap stopped at a
column centre while its tie to the column went on to the column edge. The straps now end at
the column edges.
