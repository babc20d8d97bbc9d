Bonded on one ground pin, the amplifier oscillated
==================================================

The first top level brought every return out on one vss pin: the output transformer's
secondary, the power stage's sources, the driver's source and the input's return. Runs of the
sp bench at 8489225 with bond wires between the pins and the board (no coupling between the
wires) gave S11 +1.3 dB and mu -0.40 near 2.55 GHz at ff_3v6_m20 with 0.5 nH in the ground
and 1 nH in each supply, mu -0.54 at 0.48 GHz with 0.2 nH, and mu 0.73 at 2.83 GHz even with
0.1 nH. The output current flowed through the inductance that the input also returned
through. The 1 nH supply wire also rang with the 100 pF decoupling near 0.55 GHz, at about
110 ohm at the vdd_pa pad.

Fix: three ground pins with eight pads (vss_drv, vss_pa and vss_out), each loop closed on
chip by the decoupling of its own ground, and a lossy branch on each supply (200 pF with
2.2 ohm on vdd_pa, 100 pF with 3.2 ohm on vdd_drv), which holds the pad impedance under 5 and
7 ohm. The old wiring, with the RF level's three grounds on the stage's ground, gives mu 0.17
at 2.65 GHz at ff_3v6_m20 on the coupled harness of ``benches/package.inc`` and is kept as a
planted fault for the package_mu row.
