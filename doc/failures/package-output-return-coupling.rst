Output return coupled into the stage's ground wires
===================================================

The first pad order placed a vss_pa pad on each side of the output's two vss_out pads. The
k 0.3 coupling put 2 to 8 % of the load current on the vss_pa wires (the review's 2.44 GHz
loop run at ff_3v6_m20), and a low substrate resistance between the driver's and the stage's
tap rings then carried it into the input's return. With 3 ohm of substrate between vss_drv and
vss_pa, mu fell to 0.988 at 2.88 GHz at ff_3v6_m20_rhi (0.993 with 1 ohm, 1.016 with 10 ohm;
``signoff sim benches/crossings.toml sp_package`` on copies, extracted core). The review also
found a board capacitor on iref, coupled through the iref wire, taking mu to 0.997 at 3.74 GHz.

Fix: the code pads, which carry no controlled wire, now stand on either side of the output's
pads, so the vss_out wires couple only to each other. iref reaches the reference mirror
through 2 kohm and 5 pF. On the reordered harness the least mu over the locked corners and
crossings is 1.028 (ff_3v6_m20_rhi, at 9.3 GHz, ``make package`` at cdc8d57). On copies at
ff_3v6_m20_rhi, the least mu stays at 1.010 or more with 0.1, 1, 3, 10, 30 and 100 ohm of
substrate and with none, and the dip near 3.6 GHz reads 1.058, 1.062 and 1.073 at 0.1, 3 and
10 ohm.
