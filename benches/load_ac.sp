Gopmix gilbert_load ac bench

vsupply vdd 0 {vdd}
xload vdd 0 ifp ifn gilbert_load

* quad stands in as ideal current sinks, 4.4 uA each with 1 A differential ac
iquadp ifp 0 dc 4.4u ac 0.5
iquadn ifn 0 dc 4.4u ac 0.5 180

* next stage
cnextp ifp 0 2p
cnextn ifn 0 2p

.control
save v(vdd) v(ifp) v(ifn)
op
let r_load_kohm = (v(vdd) - v(ifp)) / 4.4e-6 / 1e3
let drop_v = v(vdd) - (v(ifp) + v(ifn)) / 2
echo "r_load_kohm = $&r_load_kohm"
echo "drop_v = $&drop_v"

ac dec 200 1k 10meg
let out_db = db(v(ifp) - v(ifn))
meas ac low_db find out_db at=1k
meas ac if_db find out_db at=100k
let corner_db = low_db - 3
meas ac pole_hz when out_db=$&corner_db
let pole_khz = pole_hz / 1e3
let loss_100k_db = low_db - if_db
echo "pole_khz = $&pole_khz"
echo "loss_100k_db = $&loss_100k_db"
.endc

.end
