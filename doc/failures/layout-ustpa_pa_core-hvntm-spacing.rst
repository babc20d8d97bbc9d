Common-gate dummies too close to the active row
===============================================

The first layout of ``ustpa_pa_core`` drew the dummy fingers of each common-gate row in
compartments of their own, whose guard rings shared a side with the ring of the active
row. Magic's full rules then reported hvntm.2 (HVNTM spacing under 0.7 um) along all four
shared sides, because the generator grows HVNTM around the thick-oxide diffusion of every
device and the two layers ended 0.04 um apart.

Fix: each dummy compartment now stands 0.7 um off the active ring, and a li strip joins the
two rings across the gap, so the dummies stay on vss. Magic's full rules and the sign-off
DRC then reported no violation.
