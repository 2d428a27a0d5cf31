.subckt trim_dac vdd vss vbp t0 t1 t2 t3 t4 t5 ifp ifn

* estimated wire loads inside the array
* Bit 5 fills an upper row of 32 unit columns and bits 4 to 0 a lower row, at a
* 2 um column pitch, with the steering pairs and the if buses in the channel
* between the rows and the trim lines entering it from the logic's side.
* if buses along the channel, 70 um
cwire_ifp ifp vss 10.5f
cwire_ifn ifn vss 10.5f
* vbp, a spine joining the poly gate rows of each half, 80 um
cwire_vbp vbp vss 12f
* trim lines to the head of each bit: 6, 9, 14, 23, 43 and 37 um
cwire_t0 t0 vss 1f
cwire_t1 t1 vss 1.35f
cwire_t2 t2 vss 2.1f
cwire_t3 t3 vss 3.45f
cwire_t4 t4 vss 6.45f
cwire_t5 t5 vss 5.55f

xb0 vdd vss vbp t0 ifp ifn trim_dac_bit weight=1
xb1 vdd vss vbp t1 ifp ifn trim_dac_bit weight=2
xb2 vdd vss vbp t2 ifp ifn trim_dac_bit weight=4
xb3 vdd vss vbp t3 ifp ifn trim_dac_bit weight=8
xb4 vdd vss vbp t4 ifp ifn trim_dac_bit weight=16
xb5 vdd vss vbp t5 ifp ifn trim_dac_bit weight=32
.ends

.subckt trim_dac_bit vdd vss vbp t ifp ifn weight=1

* estimated wire loads, which scale with the bit's columns
* Every series node is strapped across the bit's columns, as the schematic's
* shared nodes need for lvs, with 2 um of Metal1 a column and at least 1 fF.
cwire_n1 n1 vss {max(1, 0.3 * weight) * 1f}
cwire_n2 n2 vss {max(1, 0.3 * weight) * 1f}
cwire_n3 n3 vss {max(1, 0.3 * weight) * 1f}
cwire_n4 n4 vss {max(1, 0.3 * weight) * 1f}
cwire_n5 n5 vss {max(1, 0.3 * weight) * 1f}
cwire_n6 n6 vss {max(1, 0.3 * weight) * 1f}
cwire_n7 n7 vss {max(1, 0.3 * weight) * 1f}
* steering node, the same strap and 2 um on to the steering pair
cwire_c c vss {max(1, 0.3 * weight + 0.3) * 1f}
* inverter to its steering gate, 3 um
cwire_tb tb vss 1f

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
