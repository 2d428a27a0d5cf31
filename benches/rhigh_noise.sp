Gopmix rhigh noise check against 4kTR

* one load segment, open at its far end, and a dc copy to read its resistance
vin in 0 dc 0 ac 1
xrnoise in out 0 rhigh w=2u l=16.86u b=0
vtest test 0 dc 1
xrtest test 0 0 rhigh w=2u l=16.86u b=0

* the same segment carrying the load current, for its flicker noise
iload 0 loaded dc 4.3u
xrloaded loaded 0 0 rhigh w=2u l=16.86u b=0

* kelvin temperature as a node voltage
btemperature kelvin 0 v = temper + 273.15
rtemperature kelvin 0 1meg

.control
op
let r_kohm = 1 / abs(i(vtest)) / 1e3
let temperature_k = v(kelvin)
echo "r_kohm = $&r_kohm"

noise v(out) vin lin 2 100k 200k
setplot noise1
let noise_nv = onoise_spectrum[0] * 1e9
let thermal_nv = sqrt(4 * 1.380649e-23 * op1.temperature_k * op1.r_kohm * 1e3) * 1e9
let noise_ratio = noise_nv / thermal_nv
echo "noise_nv = $&noise_nv"
echo "thermal_nv = $&thermal_nv"
echo "noise_ratio = $&noise_ratio"

noise v(loaded) vin lin 2 100k 200k
setplot noise3
let loaded_noise_nv = onoise_spectrum[0] * 1e9
echo "loaded_noise_nv = $&loaded_noise_nv"
.endc

.end
