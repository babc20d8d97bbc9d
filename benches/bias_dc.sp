bias_dc: ustpa_bias and its gate buffers, operating point, trim sweeps and cascode current compliance
*------------------------------------------------------------------------------
* bias_dc.sp  ustpa_bias and gate buffers, operating point and trim sweeps
*------------------------------------------------------------------------------

.include $ROOT/benches/trim.inc
.csparam held_main={code_main}
.csparam held_aux={code_aux}

xdut iref code_m0 code_m1 code_m2 code_m3 code_a0 code_a1 code_a2 code_a3
+    vb_main_set vb_aux_set vb_drv ib_cas ib_buf_main ib_buf_aux casg_load vdd_drv vdd_pa 0 ustpa_bias

* buffers as placed in the bias level
xbuf_main vb_main_set vb_main vb_main ib_buf_main vdd_drv 0 ustpa_vbuf units=10
xbuf_aux  vb_aux_set  vb_aux  vb_aux  ib_buf_aux  vdd_drv 0 ustpa_vbuf units=4

*------------------------------------------------------------------------------
* Supplies, reference and load
*------------------------------------------------------------------------------
vpa    vdd_pa   0        {vdd}
vdrv   vdd_drv  0        {vdd_drv}
iref   vdd_drv  iref     30u
vcas   ib_cas   0        1.5
vcasg  casg_load 0       1.9

*------------------------------------------------------------------------------
* Code pins
*------------------------------------------------------------------------------
vtie_m0  tie_m0  0  {vdd_drv*(floor(code_main/1)-2*floor(code_main/2))}
vtie_m1  tie_m1  0  {vdd_drv*(floor(code_main/2)-2*floor(code_main/4))}
vtie_m2  tie_m2  0  {vdd_drv*(floor(code_main/4)-2*floor(code_main/8))}
vtie_m3  tie_m3  0  {vdd_drv*(floor(code_main/8)-2*floor(code_main/16))}
vtie_a0  tie_a0  0  {vdd_drv*(floor(code_aux/1)-2*floor(code_aux/2))}
vtie_a1  tie_a1  0  {vdd_drv*(floor(code_aux/2)-2*floor(code_aux/4))}
vtie_a2  tie_a2  0  {vdd_drv*(floor(code_aux/4)-2*floor(code_aux/8))}
vtie_a3  tie_a3  0  {vdd_drv*(floor(code_aux/8)-2*floor(code_aux/16))}
rtie_m0  tie_m0  code_m0  1k
rtie_m1  tie_m1  code_m1  1k
rtie_m2  tie_m2  code_m2  1k
rtie_m3  tie_m3  code_m3  1k
rtie_a0  tie_a0  code_a0  1k
rtie_a1  tie_a1  code_a1  1k
rtie_a2  tie_a2  code_a2  1k
rtie_a3  tie_a3  code_a3  1k

*------------------------------------------------------------------------------
* Section stand-ins
*------------------------------------------------------------------------------
* Gates sit directly on the bias outputs, which carry no DC load, and each
* drain has its own source so that the supply currents stay those of the block.
vd_main  d_main  0  0.9
vd_aux   d_aux   0  0.9
vd_drv   d_drv   0  1.2
xmain  d_main  vb_main  0  0  sky130_fd_pr__nfet_01v8  l=0.15 w=320 nf=80
+      ad=46.4 as=47.56 pd=343.2 ps=351.78
xaux   d_aux   vb_aux   0  0  sky130_fd_pr__nfet_01v8  l=0.15 w=384 nf=96
+      ad=55.68 as=56.84 pd=411.84 ps=420.42
xdrv   d_drv   vb_drv   0  0  sky130_fd_pr__nfet_01v8  l=0.15 w=150 nf=25
+      ad=21.75 as=23.49 pd=157.25 ps=169.83

.control
set num_threads=1

* Figures live in the const plot, because a vector made in one op plot is
* not seen from the next one.
setplot const
let vb_main_v    = 0
let vb_aux_v     = 0
let vb_drv_v     = 0
let ib_cas_ua    = 0
let i_bias_ua    = 0
let main_iq_ma   = 0
let aux_iq_ma    = 0
let drv_id_ma    = 0
let pin          = 0.5
let pin_top      = 0
let pin_step     = 0
let count        = 0
let current      = 0
let ib_cas_dev   = 0
let ib_cas_low   = 1e3
let ib_cas_high  = 0
let aux_sweep    = vector(16)
let main_sweep   = vector(16)
let aux_current  = vector(16)
let main_current = vector(16)
let code         = 0
let step         = 0

* operating point at the trimmed codes
op
let vb_main_v  = v(vb_main)
let vb_aux_v   = v(vb_aux)
let vb_drv_v   = v(vb_drv)
let ib_cas_ua  = i(vcas)*1e6
let i_bias_ua  = -(i(vpa)+i(vdrv))*1e6
let main_iq_ma = -i(vd_main)*1e3
let aux_iq_ma  = -i(vd_aux)*1e3
let drv_id_ma  = -i(vd_drv)*1e3
let pin_top    = v(vdd_pa) - 0.7
echo "vb_main_v = $&vb_main_v"
echo "vb_aux_v = $&vb_aux_v"
let casg_load_ua = i(vcasg)*1e6
echo "casg_load_ua = $&casg_load_ua"
echo "vb_drv_v = $&vb_drv_v"
echo "ib_cas_ua = $&ib_cas_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "main_iq_ma = $&main_iq_ma"
echo "aux_iq_ma = $&aux_iq_ma"
echo "drv_id_ma = $&drv_id_ma"

* cascode current over the pin range, nine points, read against 1.5 V
let pin_step = (pin_top - 0.5)/8
let count = 0
while count < 9
  let pin = 0.5 + count*pin_step
  alter vcas dc = $&pin
  op
  let current = i(vcas)*1e6
  if current < ib_cas_low
    let ib_cas_low = current
  end
  if current > ib_cas_high
    let ib_cas_high = current
  end
  let count = count + 1
end
alter vcas dc = 1.5
let ib_cas_dev = (ib_cas_high/ib_cas_ua - 1)*100
if (1 - ib_cas_low/ib_cas_ua)*100 > ib_cas_dev
  let ib_cas_dev = (1 - ib_cas_low/ib_cas_ua)*100
end
echo "ib_cas_min_ua = $&ib_cas_low"
echo "ib_cas_max_ua = $&ib_cas_high"
echo "ib_cas_dev_pct = $&ib_cas_dev"

* code sweeps, both sections stepped together
let code = 0
while code < 16
  alterparam code_aux = $&code
  alterparam code_main = $&code
  reset
  op
  let aux_sweep[code]    = v(vb_aux)
  let main_sweep[code]   = v(vb_main)
  let aux_current[code]  = -i(vd_aux)*1e3
  let main_current[code] = -i(vd_main)*1e3
  let code = code + 1
end
alterparam code_aux = $&held_aux
alterparam code_main = $&held_main
reset

* steps, monotonicity and the code nearest 0.66 V
let aux_lsb_mv  = (aux_sweep[15] - aux_sweep[0])/15*1e3
let main_lsb_mv = (main_sweep[15] - main_sweep[0])/15*1e3
let aux_step_min_mv  = 1e3
let aux_step_max_mv  = -1e3
let main_step_min_mv = 1e3
let aux_code_066 = 0
let code = 1
while code < 16
  let step = (aux_sweep[code] - aux_sweep[code-1])*1e3
  if step < aux_step_min_mv
    let aux_step_min_mv = step
  end
  if step > aux_step_max_mv
    let aux_step_max_mv = step
  end
  let step = (main_sweep[code] - main_sweep[code-1])*1e3
  if step < main_step_min_mv
    let main_step_min_mv = step
  end
  let code = code + 1
end
let code = 1
while code < 16
  if abs(aux_sweep[code] - 0.66) < abs(aux_sweep[aux_code_066] - 0.66)
    let aux_code_066 = code
  end
  let code = code + 1
end
let aux_iq_step_pct = ((aux_current[15]/aux_current[0])^(1/15) - 1)*100
let aux_iq_code0_ma  = aux_current[0]
let aux_iq_code15_ma = aux_current[15]
let main_iq_code0_ma  = main_current[0]
let main_iq_code15_ma = main_current[15]
let vb_aux_code0_v  = aux_sweep[0]
let vb_aux_code15_v = aux_sweep[15]
echo "aux_lsb_mv = $&aux_lsb_mv"
echo "aux_step_min_mv = $&aux_step_min_mv"
echo "aux_step_max_mv = $&aux_step_max_mv"
echo "aux_code_066 = $&aux_code_066"
echo "vb_aux_code0_v = $&vb_aux_code0_v"
echo "vb_aux_code15_v = $&vb_aux_code15_v"
echo "aux_iq_code0_ma = $&aux_iq_code0_ma"
echo "aux_iq_code15_ma = $&aux_iq_code15_ma"
echo "aux_iq_step_pct = $&aux_iq_step_pct"
echo "main_lsb_mv = $&main_lsb_mv"
echo "main_step_min_mv = $&main_step_min_mv"
echo "main_iq_code0_ma = $&main_iq_code0_ma"
echo "main_iq_code15_ma = $&main_iq_code15_ma"
* code sweep table
print aux_sweep main_sweep
.endc

.end
