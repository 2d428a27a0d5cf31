.subckt bias vdd vss ibias vtail vbp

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
