.subckt bias vdd vss pd ibias vtail vbp

* estimated wire loads inside the cell, 25 um by 18 um
* ibias from the pin to the switch, 4 um
cwire_ibias ibias vss 1f
* the diode drain, the filter and the decoupling cap, 12 um
cwire_diode diode vss 1.8f
* vtail across the diode and copy gates to the pin, 12 um
cwire_vtail vtail vss 1.8f
* vbp from the copy drain to the reference diode and the pin, 10 um
cwire_vbp vbp vss 1.5f
* pd and its inverse to the switches, 10 um each
cwire_pd pd vss 1.5f
cwire_pdb pdb vss 1.5f

* power-down
* The switch opens the pin from the diode, so the chip's reference sees an
* open pin and carries only leakage. The diode's drain sits near 0.26 V at tt,
* so an nmos alone is well on, and 1u/0.5u drops a few mV at 1 uA while its
* length keeps the leakage from the open pin low.
* pdb for the switch and the vbp pull, near minimum, it switches only with pd
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xswitch ibias pdb diode vss sg13_lv_nmos w=1u l=0.5u
* The pulls hold vtail and vbp at their rails while the diodes carry nothing.
* Long and narrow, so that their leakage in normal operation stays near
* 0.05 nA at tt, against the microamps of the lines they pull.
xpullt vtail pd vss vss sg13_lv_nmos w=0.3u l=1u
xpullb vbp pdb vdd vdd sg13_lv_pmos w=0.3u l=1u

* tail reference, 1 uA
xdiode diode vtail vss vss sg13_lv_nmos w=4u l=4u ng=1
* 11 kohm carries no dc current, so vtail equals the diode drain and is filtered
xrfilter diode vtail vss rhigh w=0.5u l=3.3u b=0
* 96 fF decouple the diode drain, which otherwise has a few fF behind a
* current source
xcbias diode vss cap_cmim w=8u l=8u

* pmos reference for vbp
* copy is 3.3u wide because at 0.75 V drain it gives 1.22 uA with the full 4u
xcopy vbp vtail vss vss sg13_lv_nmos w=3.3u l=4u ng=1
xpref vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1

.ends bias
