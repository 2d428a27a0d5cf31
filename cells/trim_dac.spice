.subckt trim_dac vdd vss vbp t0 t1 t2 t3 t4 t5 ifp ifn
xb0 vdd vss vbp t0 ifp ifn trim_dac_bit weight=1
xb1 vdd vss vbp t1 ifp ifn trim_dac_bit weight=2
xb2 vdd vss vbp t2 ifp ifn trim_dac_bit weight=4
xb3 vdd vss vbp t3 ifp ifn trim_dac_bit weight=8
xb4 vdd vss vbp t4 ifp ifn trim_dac_bit weight=16
xb5 vdd vss vbp t5 ifp ifn trim_dac_bit weight=32
.ends

.subckt trim_dac_bit vdd vss vbp t ifp ifn weight=1

* unit source, 6.3 nA per copy from the 1 uA vbp diode
* Eight 4 um devices in series copy the reference at its own length. The
* ideal ratio asks for six, but the narrow 0.3 um devices conduct 1.34 times
* more per um than the 8 um reference.
xs1 n1 vbp vdd vdd sg13_lv_pmos w=0.3u l=4u m={weight}
xs2 n2 vbp n1 vdd sg13_lv_pmos w=0.3u l=4u m={weight}
xs3 n3 vbp n2 vdd sg13_lv_pmos w=0.3u l=4u m={weight}
xs4 n4 vbp n3 vdd sg13_lv_pmos w=0.3u l=4u m={weight}
xs5 n5 vbp n4 vdd sg13_lv_pmos w=0.3u l=4u m={weight}
xs6 n6 vbp n5 vdd sg13_lv_pmos w=0.3u l=4u m={weight}
xs7 n7 vbp n6 vdd sg13_lv_pmos w=0.3u l=4u m={weight}
xs8 c vbp n7 vdd sg13_lv_pmos w=0.3u l=4u m={weight}

* steering pair, a set bit feeds ifn
* fully on with the gate at vss, microvolts of drop, and l=0.5u cuts the off leakage
xwn ifn tb c vdd sg13_lv_pmos w=0.3u l=0.5u
xwp ifp t c vdd sg13_lv_pmos w=0.3u l=0.5u

* complement of t, minimum devices
xip tb t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin tb t vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
