vbuf_loop: gate bias buffers, loop gain into their loads
*------------------------------------------------------------------------------
* vbuf_loop.sp  loop gain of each gate bias buffer, broken at its sense pin
*------------------------------------------------------------------------------
.include $ROOT/benches/trim.inc

xdut iref code_m0 code_m1 code_m2 code_m3 code_a0 code_a1 code_a2 code_a3
+    vb_main_set vb_aux_set vb_drv ib_cas ib_buf_main ib_buf_aux casg_load vdd_drv vdd_pa 0 ustpa_bias
xbuf_main vb_main_set sense_main vb_main ib_buf_main vdd_drv 0 ustpa_vbuf units=10
xbuf_aux  vb_aux_set  sense_aux  vb_aux  ib_buf_aux  vdd_drv 0 ustpa_vbuf units=4

* The sense pins see a native gate, so a series source breaks each loop
* without loading it.
vinj_main sense_main vb_main dc 0 ac 0
vinj_aux  sense_aux  vb_aux  dc 0 ac 0

*------------------------------------------------------------------------------
* Loads as placed in the RF level
*------------------------------------------------------------------------------
* main: isolation resistor into the secondary's 10 pF return, gates beyond
xiso   vb_main ct_main 0 sky130_fd_pr__res_high_po W=5.73 L=1.35
xct    ct_main 0       sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56
cgate  ct_main 0       1.5p
* aux: 740 ohm feed into the aux gate, coupled through 12 pF to the main
* gate, which sits on the secondary's return below the RF band
xfeed  vb_aux g_aux 0  sky130_fd_pr__res_high_po W=0.69 L=0.46
xcc    g_aux ct_main   sky130_fd_pr__cap_mim_m3_1 W=77.4 L=77.4
cgaux  g_aux 0         0.9p

*------------------------------------------------------------------------------
* Supplies, reference and code pins
*------------------------------------------------------------------------------
.include $ROOT/benches/pins.inc
vcas   ib_cas  0 1.5
vcasg  casg_load 0 1.9

.control
set num_threads=1
op
echo "vb_main_v = $&v(vb_main)"
echo "vb_aux_v = $&v(vb_aux)"

alter @vinj_main[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(vb_main)/v(sense_main)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_main_hz when gain=0 fall=1
meas ac phase_main find phase at=ugb_main_hz
let pm_main_deg = 180 + phase_main
let dc_main_db = gain[0]
echo "pm_main_deg = $&pm_main_deg"
let ugb_main_mhz = ugb_main_hz/1e6
echo "ugb_main_mhz = $&ugb_main_mhz"
echo "dc_main_db = $&dc_main_db"

alter @vinj_main[acmag] = 0
alter @vinj_aux[acmag] = 1
ac dec 40 1e3 1e10
let loop = -v(vb_aux)/v(sense_aux)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_aux_hz when gain=0 fall=1
meas ac phase_aux find phase at=ugb_aux_hz
let pm_aux_deg = 180 + phase_aux
let dc_aux_db = gain[0]
echo "pm_aux_deg = $&pm_aux_deg"
echo "dc_aux_db = $&dc_aux_db"
.endc
.end
