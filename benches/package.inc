*------------------------------------------------------------------------------
* package.inc  whole amplifier bonded to the board
*------------------------------------------------------------------------------
* Pads clockwise from the input edge. The code pads carry no wire here, because
* the board ties them through 1 kohm, and they keep every other wire out of
* the output's return.
*
*   edge    position  pad            wire
*   west     1        vss_drv        Lw1
*   west     2        rf_in          port
*   west     3        vss_drv        Lw3
*   west     4        vdd_drv        Lw4
*   west     5        iref           Lw5
*   south    6        vss_pa         Lw6
*   south    7        vss_pa         Lw7
*   south    8        vdd_pa         Lw8
*   south    9        vss_pa         Lw9
*   south   10        vss_pa         Lw10
*   south   11-14     code_m0 to 3   none
*   east    15        vss_out        Lw15
*   east    16        rf_out         port
*   east    17        vss_out        Lw17
*   north   18-21     code_a0 to 3   none
Xdut rf_in rf_out pad_iref code_m0 code_m1 code_m2 code_m3
+    code_a0 code_a1 code_a2 code_a3 pad_vdd_pa pad_vdd_drv
+    pad_vss_drv pad_vss_pa pad_vss_out ustpa_top

*==============================================================================
* Bond wires, 0.5 nH a ground pad and 1 nH a supply or bias pad
*==============================================================================
* 25 um gold at its DC resistance, about 50 mohm a mm. The loss at 2.4 GHz is
* about four times higher, so this errs towards instability. Parallel wires
* need the resistance for a DC solution.
Lw1    pad_vss_drv  w1    0.5n
Rw1    w1    0        25m
Lw3    pad_vss_drv  w3    0.5n
Rw3    w3    0        25m
Lw4    pad_vdd_drv  w4    1n
Rw4    w4    vdd_drv  50m
Lw5    pad_iref     w5    1n
Rw5    w5    iref     50m
Lw6    pad_vss_pa   w6    0.5n
Rw6    w6    0        25m
Lw7    pad_vss_pa   w7    0.5n
Rw7    w7    0        25m
Lw8    pad_vdd_pa   w8    1n
Rw8    w8    vdd_pa   50m
Lw9    pad_vss_pa   w9    0.5n
Rw9    w9    0        25m
Lw10   pad_vss_pa   w10   0.5n
Rw10   w10   0        25m
Lw15   pad_vss_out  w15   0.5n
Rw15   w15   0        25m
Lw17   pad_vss_out  w17   0.5n
Rw17   w17   0        25m

* A board capacitor on iref is the harder case for the reference filter.
Cb_iref  iref  0  100p

*==============================================================================
* Coupling in pad order, k 0.3 to the next pad and 0.15 to the one after
*==============================================================================
* Every wire runs from die to board, so equal signs of k mean currents in the
* same direction aid. The positions count the RF pads, which have no wire.
Kw1_3    Lw1   Lw3   0.15
Kw3_4    Lw3   Lw4   0.3
Kw3_5    Lw3   Lw5   0.15
Kw4_5    Lw4   Lw5   0.3
Kw4_6    Lw4   Lw6   0.15
Kw5_6    Lw5   Lw6   0.3
Kw5_7    Lw5   Lw7   0.15
Kw6_7    Lw6   Lw7   0.3
Kw6_8    Lw6   Lw8   0.15
Kw7_8    Lw7   Lw8   0.3
Kw7_9    Lw7   Lw9   0.15
Kw8_9    Lw8   Lw9   0.3
Kw8_10   Lw8   Lw10  0.15
Kw9_10   Lw9   Lw10  0.3
Kw15_17  Lw15  Lw17  0.15

.include pins.inc
