*------------------------------------------------------------------------------
* ustpa_bias_level.spice  gate, driver and cascode bias for the RF level
*------------------------------------------------------------------------------
.subckt ustpa_bias_level iref code_m0 code_m1 code_m2 code_m3
+ code_a0 code_a1 code_a2 code_a3 vb_main vb_aux vb_drv casg vdd_pa vdd_drv vss

Xbias   iref code_m0 code_m1 code_m2 code_m3 code_a0 code_a1 code_a2 code_a3
+       vb_main_set vb_aux_set vb_drv ib_cas ib_buf_main ib_buf_aux casg vdd_drv vdd_pa vss ustpa_bias

* The gate feeds carry the sections' rectified gate current, so each gate
* bias is buffered. The main buffer feeds the input transformer's cold end.
Xbuf_main vb_main_set vb_main vb_main ib_buf_main vdd_drv vss ustpa_vbuf units=10
Xbuf_aux  vb_aux_set  vb_aux  vb_aux  ib_buf_aux  vdd_drv vss ustpa_vbuf units=4

Xcasbuf casg ib_cas vdd_pa vss ustpa_casbuf

*==============================================================================
* Wire loads, estimates at 0.1 fF per um of route
*==============================================================================
Cw_vbm  vb_main_set vss 30f
Cw_vba  vb_aux_set  vss 30f
Cw_bm   vb_main vss 30f
Cw_ba   vb_aux  vss 30f
Cw_vbd  vb_drv  vss 30f
Cw_ib   ib_cas  vss 30f
Cw_casg casg    vss 10f

.ends ustpa_bias_level
