.subckt bias vdd vss ibias vtail vbp

* estimated wire loads inside the cell, 25 um by 15 um
* ibias from the pin to the diode drain, the filter and the decoupling cap, 15 um
cwire_ibias ibias vss 2.25f
* vtail across the diode and copy gates to the pin, 12 um
cwire_vtail vtail vss 1.8f
* vbp from the copy drain to the reference diode and the pin, 10 um
cwire_vbp vbp vss 1.5f

* tail reference, 1 uA
xdiode ibias vtail vss vss sg13_lv_nmos w=4u l=4u ng=1
* 11 kohm carries no dc current, so vtail equals the diode drain and is filtered
xrfilter ibias vtail vss rhigh w=0.5u l=3.3u b=0
* 96 fF decouple the input node, which otherwise has a few fF behind a
* current source
xcbias ibias vss cap_cmim w=8u l=8u

* pmos reference for vbp
* copy is 3.3u wide because at 0.75 V drain it gives 1.22 uA with the full 4u
xcopy vbp vtail vss vss sg13_lv_nmos w=3.3u l=4u ng=1
xpref vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1

.ends bias
