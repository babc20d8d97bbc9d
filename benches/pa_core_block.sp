pa_core_block: stage transconductance of ustpa_pa_core at its quiescent point
*------------------------------------------------------------------------------
* pa_core_block.sp  power stage transconductance at 2.44 GHz
*------------------------------------------------------------------------------

Xdut d g_main g_aux casg 0 ustpa_pa_core

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
* Gate levels are those that the trimmed bias gives at tt_3v3_27 (main 0.81 V,
* aux 0.70 V) and are held at every corner, so the figure moves with the
* devices' own spread. Both gates carry the same AC drive, as the input
* transformer's secondary feeds them in phase.
vpa    vdd     0  {vdd}
vdrain vdd     d  0
vmain  g_main  0  dc 0.81 ac 1
vaux   g_aux   0  dc 0.70 ac 1
vcasg  casg    0  1.88

.control
set num_threads=1

op
let iq_ma = i(vdrain)*1e3
echo "iq_ma = $&iq_ma"

ac lin 1 2.44e9 2.44e9
let gm_ms = abs(i(vdrain))/abs(v(g_main))*1e3
echo "gm_ms = $&gm_ms"
.endc

.end
