Bias spread above target
========================

Three parts of the first bias cut missed their spread or compliance targets in the
bias_dc bench:

- The aux replica at 8 um gave a vb_aux sigma of 5.0 to 5.35 mV over 30 seeds. At 16 um
  it gives 3.4 mV.
- The first mirror chain dominated the spread of vb_main and vb_drv (8.5 and 10.6 mV
  sigma). Longer and larger reference and pmos master devices brought these down to 6.1
  and 6.8 mV.
- The ib_cas output at L 2 um drifted 10 to 12 % over the pin range at the slow corners.
  At L 4 um it stays within 3.3 %.
