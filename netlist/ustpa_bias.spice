*------------------------------------------------------------------------------
* ustpa_bias.spice  replica-mirror gate bias with trim ladders
*------------------------------------------------------------------------------

.subckt ustpa_bias iref code_m0 code_m1 code_m2 code_m3 code_a0 code_a1 code_a2 code_a3
+ vb_main vb_aux vb_drv ib_cas ib_buf_main ib_buf_aux casg_load vdd_drv vdd_pa vss

*------------------------------------------------------------------------------
* Reference and pmos master
*------------------------------------------------------------------------------
xref        iref      iref      vss     vss     sky130_fd_pr__nfet_01v8 l=2 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ 5 uA a finger at 30 uA, L 2 for matching
xpmos_sink  pmos_gate iref      vss     vss     sky130_fd_pr__nfet_01v8 l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ four reference fingers, 20 uA
xpmos_diode pmos_gate pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4 ad=5.8  as=8.7  pd=41.16 ps=61.74  $ 5 uA a finger, Vsg near 1.05 V

*------------------------------------------------------------------------------
* Replica feeds
*------------------------------------------------------------------------------
* The driver feed is 8% below 62.5 uA/um because the replica drain sits
* near 0.92 V while the driver drain sits near 1.2 V.
xfeed_drv  vb_drv    pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=1 w=690 nf=69 ad=101.5 as=101.5 pd=720.3 ps=720.3  $ 345 uA: 57.5 uA/um in the replica, about 9.4 mA in the 25-finger driver
xfeed_main main_rep  pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=1 w=170 nf=17 ad=26.1  as=26.1  pd=185.2 ps=185.2  $ 85 uA, 21 uA/um in 4 um, the gm3 null of the main section
xfeed_aux  aux_rep   pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=1 w=20  nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16  $ 10 uA, centre current adds 2.6 uA
xfeed_ptat ptat_gate pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=1 w=30  nf=3  ad=5.8   as=5.8   pd=41.16 ps=41.16  $ 15 uA into the PTAT diode

*------------------------------------------------------------------------------
* Replicas
*------------------------------------------------------------------------------
xrep_drv  vb_drv   vb_drv   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ one 6 um driver finger
xrep_main main_rep main_rep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ one 4 um main finger
xrep_aux  aux_rep  aux_rep  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ four aux fingers, for matching

*------------------------------------------------------------------------------
* PTAT current
*------------------------------------------------------------------------------
* Each copy carries dV/R, where dV is the gate difference between the diode and
* a copy at about 1/23 of its density. iref drives the diode, so no start-up
* is needed.

* diode and sinks
xptat_diode ptat_gate      ptat_gate vss       vss sky130_fd_pr__nfet_01v8 l=0.5 w=8  nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ 1.9 uA/um, near the aux density
xptat_main  main_tap0      ptat_gate ptat_main vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9   $ 4x diode width, L 0.5 against DIBL
xptat_aux   aux_tap0       ptat_gate ptat_aux  vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9   $ 4x diode width, L 0.5 against DIBL
xptat_copy  ptat_pmos_gate ptat_gate ptat_copy vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9   $ 4x diode width, L 0.5 against DIBL

* degeneration
xrs_main ptat_main vss vss sky130_fd_pr__res_high_po w=0.69 l=100  $ 47 kohm, 2.6 uA at 124 mV
xrs_aux  ptat_aux  vss vss sky130_fd_pr__res_high_po w=0.69 l=100  $ 47 kohm, 2.6 uA at 124 mV
xrs_copy ptat_copy vss vss sky130_fd_pr__res_high_po w=0.69 l=100  $ 47 kohm, 2.6 uA at 124 mV

* string sources
xptat_pmos     ptat_pmos_gate ptat_pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=2 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2.6 uA, L 2 for output resistance
xsource_main   main_tap15     ptat_pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=2 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ equal to the string sink
xsource_aux    aux_tap15      ptat_pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=2 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ equal to the string sink
xsource_centre aux_tap8       ptat_pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=2 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ current for the centre resistor

*------------------------------------------------------------------------------
* Trim strings
*------------------------------------------------------------------------------
* The replica sits on tap 8. The PTAT current enters at tap 15 and leaves at
* tap 0, so a step is a resistor ratio times dV.

* main string
xunit_main0  main_tap0  main_tap1  vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main1  main_tap1  main_tap2  vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main2  main_tap2  main_tap3  vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main3  main_tap3  main_tap4  vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main4  main_tap4  main_tap5  vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main5  main_tap5  main_tap6  vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main6  main_tap6  main_tap7  vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main7  main_tap7  main_rep   vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main8  main_rep   main_tap9  vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main9  main_tap9  main_tap10 vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main10 main_tap10 main_tap11 vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main11 main_tap11 main_tap12 vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main12 main_tap12 main_tap13 vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main13 main_tap13 main_tap14 vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV
xunit_main14 main_tap14 main_tap15 vss sky130_fd_pr__res_high_po w=0.69 l=5.2  $ one main step, 7.7 mV

* aux string
xunit_aux0  aux_tap0  aux_tap1  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux1  aux_tap1  aux_tap2  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux2  aux_tap2  aux_tap3  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux3  aux_tap3  aux_tap4  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux4  aux_tap4  aux_tap5  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux5  aux_tap5  aux_tap6  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux6  aux_tap6  aux_tap7  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux7  aux_tap7  aux_tap8  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux8  aux_tap8  aux_tap9  vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux9  aux_tap9  aux_tap10 vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux10 aux_tap10 aux_tap11 vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux11 aux_tap11 aux_tap12 vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux12 aux_tap12 aux_tap13 vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux13 aux_tap13 aux_tap14 vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV
xunit_aux14 aux_tap14 aux_tap15 vss sky130_fd_pr__res_high_po w=0.69 l=8.32  $ one aux step, 11.5 mV

* aux centre
* aux_centre_l sets vb_aux at code 8: about 1.2 mV per um at 27 C, PTAT.
.param aux_centre_l = 28.3
xcentre aux_tap8 aux_rep vss sky130_fd_pr__res_high_po w=0.69 l={aux_centre_l}  $ 36 mV above the aux replica

*------------------------------------------------------------------------------
* Tap selection
*------------------------------------------------------------------------------
* A binary tree picks one tap, and the outputs carry no DC current, so switch
* resistance does not matter. The main taps reach 0.98 V, where a thin-oxide
* switch with a 1.62 V gate is barely on, so the main tree uses native devices.

* main code inverters
xinv_main0_p main_bar0 code_m0 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xinv_main0_n main_bar0 code_m0 vss     vss     sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xinv_main1_p main_bar1 code_m1 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xinv_main1_n main_bar1 code_m1 vss     vss     sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xinv_main2_p main_bar2 code_m2 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xinv_main2_n main_bar2 code_m2 vss     vss     sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xinv_main3_p main_bar3 code_m3 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xinv_main3_n main_bar3 code_m3 vss     vss     sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum

* main tree, bit 0
xsw_main0_0  main_mux0_0 main_bar0 main_tap0  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_1  main_mux0_0 code_m0   main_tap1  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_2  main_mux0_1 main_bar0 main_tap2  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_3  main_mux0_1 code_m0   main_tap3  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_4  main_mux0_2 main_bar0 main_tap4  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_5  main_mux0_2 code_m0   main_tap5  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_6  main_mux0_3 main_bar0 main_tap6  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_7  main_mux0_3 code_m0   main_tap7  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_8  main_mux0_4 main_bar0 main_rep   vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_9  main_mux0_4 code_m0   main_tap9  vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_10 main_mux0_5 main_bar0 main_tap10 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_11 main_mux0_5 code_m0   main_tap11 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_12 main_mux0_6 main_bar0 main_tap12 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_13 main_mux0_6 code_m0   main_tap13 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_14 main_mux0_7 main_bar0 main_tap14 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main0_15 main_mux0_7 code_m0   main_tap15 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length

* main tree, bit 1
xsw_main1_0 main_mux1_0 main_bar1 main_mux0_0 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main1_1 main_mux1_0 code_m1   main_mux0_1 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main1_2 main_mux1_1 main_bar1 main_mux0_2 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main1_3 main_mux1_1 code_m1   main_mux0_3 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main1_4 main_mux1_2 main_bar1 main_mux0_4 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main1_5 main_mux1_2 code_m1   main_mux0_5 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main1_6 main_mux1_3 main_bar1 main_mux0_6 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main1_7 main_mux1_3 code_m1   main_mux0_7 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length

* main tree, bit 2
xsw_main2_0 main_mux2_0 main_bar2 main_mux1_0 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main2_1 main_mux2_0 code_m2   main_mux1_1 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main2_2 main_mux2_1 main_bar2 main_mux1_2 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main2_3 main_mux2_1 code_m2   main_mux1_3 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length

* main tree, bit 3
xsw_main3_0 vb_main main_bar3 main_mux2_0 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length
xsw_main3_1 vb_main code_m3   main_mux2_1 vss sky130_fd_pr__nfet_05v0_nvt l=0.9 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ native, shortest length

* aux code inverters
xinv_aux0_p aux_bar0 code_a0 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xinv_aux0_n aux_bar0 code_a0 vss     vss     sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xinv_aux1_p aux_bar1 code_a1 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xinv_aux1_n aux_bar1 code_a1 vss     vss     sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xinv_aux2_p aux_bar2 code_a2 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xinv_aux2_n aux_bar2 code_a2 vss     vss     sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xinv_aux3_p aux_bar3 code_a3 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xinv_aux3_n aux_bar3 code_a3 vss     vss     sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum

* aux tree, bit 0
xsw_aux0_0  aux_mux0_0 aux_bar0 aux_tap0  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_1  aux_mux0_0 code_a0  aux_tap1  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_2  aux_mux0_1 aux_bar0 aux_tap2  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_3  aux_mux0_1 code_a0  aux_tap3  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_4  aux_mux0_2 aux_bar0 aux_tap4  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_5  aux_mux0_2 code_a0  aux_tap5  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_6  aux_mux0_3 aux_bar0 aux_tap6  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_7  aux_mux0_3 code_a0  aux_tap7  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_8  aux_mux0_4 aux_bar0 aux_tap8  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_9  aux_mux0_4 code_a0  aux_tap9  vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_10 aux_mux0_5 aux_bar0 aux_tap10 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_11 aux_mux0_5 code_a0  aux_tap11 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_12 aux_mux0_6 aux_bar0 aux_tap12 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_13 aux_mux0_6 code_a0  aux_tap13 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_14 aux_mux0_7 aux_bar0 aux_tap14 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux0_15 aux_mux0_7 code_a0  aux_tap15 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size

* aux tree, bit 1
xsw_aux1_0 aux_mux1_0 aux_bar1 aux_mux0_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux1_1 aux_mux1_0 code_a1  aux_mux0_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux1_2 aux_mux1_1 aux_bar1 aux_mux0_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux1_3 aux_mux1_1 code_a1  aux_mux0_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux1_4 aux_mux1_2 aux_bar1 aux_mux0_4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux1_5 aux_mux1_2 code_a1  aux_mux0_5 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux1_6 aux_mux1_3 aux_bar1 aux_mux0_6 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux1_7 aux_mux1_3 code_a1  aux_mux0_7 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size

* aux tree, bit 2
xsw_aux2_0 aux_mux2_0 aux_bar2 aux_mux1_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux2_1 aux_mux2_0 code_a2  aux_mux1_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux2_2 aux_mux2_1 aux_bar2 aux_mux1_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux2_3 aux_mux2_1 code_a2  aux_mux1_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size

* aux tree, bit 3
xsw_aux3_0 vb_aux aux_bar3 aux_mux2_0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size
xsw_aux3_1 vb_aux code_a3  aux_mux2_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no DC current, minimum size

*------------------------------------------------------------------------------
* Output decoupling
*------------------------------------------------------------------------------
xdecap_main vb_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, keeps buffer ripple off the tree
xdecap_aux  vb_aux  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, keeps buffer ripple off the tree

*------------------------------------------------------------------------------
* Cascode buffer bias
*------------------------------------------------------------------------------
xcas_sink    cas_mid  iref     vss     vss    sky130_fd_pr__nfet_01v8      l=2   w=12  nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ three reference fingers, 15 uA
xcas_cascode cas_gate vdd_drv  cas_mid vss    sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10  nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ holds cas_mid below vdd_drv
xcas_diode   cas_gate cas_gate vdd_pa  vdd_pa sky130_fd_pr__pfet_g5v0d10v5 l=4   w=90  nf=3 ad=17.4 as=17.4 pd=121.2 ps=121.2  $ L 4 for compliance, 5 uA a finger
xcas_out     ib_cas   cas_gate vdd_pa  vdd_pa sky130_fd_pr__pfet_g5v0d10v5 l=4   w=360 nf=12 ad=52.2 as=60.9 pd=363.5 ps=424.1  $ 4 times the diode, 60 uA: raises casg by 90 to 120 mV

*------------------------------------------------------------------------------
* Gate bias buffer feeds
*------------------------------------------------------------------------------
xfeed_buf_main ib_buf_main pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 10 uA
xfeed_buf_aux  ib_buf_aux  pmos_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 10 uA

*------------------------------------------------------------------------------
* Cascode gate load
*------------------------------------------------------------------------------
* The common gate's rectified gate current moves casg after a change of drive,
* and the buffer's follower answers with its 1/gm against 88 pF (about 50 ns
* at 80 uA). The 60 uA buffer current and this sink run the follower at
* 280 uA. casg ends 40 to 60 mV above its level at 40 uA and no sink, because
* a larger sink alone cost 1.4 dB of OP1dB at ss, 3.0 V, 85 C, low passives.
xcasg_sink    casg_mid  iref    vss      vss sky130_fd_pr__nfet_01v8      l=2   w=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86  $ 32 reference fingers, 160 uA
xcasg_cascode casg_load vdd_drv casg_mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=40  nf=4  ad=5.8   as=8.7   pd=42.32 ps=63.48  $ takes the 2 V of casg off the thin-oxide sink

.ends ustpa_bias
