*------------------------------------------------------------------------------
* sp.inc  ports and sweeps of the S-parameter benches
*------------------------------------------------------------------------------
Vport1 rf_in  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
* wide sweep for mu
sp lin 991 0.1e9 10e9
wrs2p sp.s2p

* in-band sweep for gain and match
sp lin 11 2.40e9 2.4835e9
let s11_db_band = db(S_1_1)
let s11_db = vecmax(s11_db_band)
echo "s11_db = $&s11_db"
sp lin 1 2.44e9 2.44e9
let gain_db = db(S_2_1)
echo "gain_db = $&gain_db"
.endc
