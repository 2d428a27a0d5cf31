.subckt comparator vdd vss vtail busy inp inn strobe decision

* preamplifier, on only while busy
* twice the 4u/4u vtail diode. It carries 3 uA at tt rather than 2 uA,
* because its drain sits 0.4 V above the diode's.
xtail tail vtail vss vss sg13_lv_nmos w=8u l=4u
* enable switch in deep triode, a few mV of drop
xen src busy tail vss sg13_lv_nmos w=1u l=0.5u
* gm/ID 21 at 1 uA each, W*L 104 um2 for the offset
xm1 on inp src vss sg13_lv_nmos w=13u l=8u ng=2
xm2 op inn src vss sg13_lv_nmos w=13u l=8u ng=2
* gm/ID 29 at 1 uA in fingers of 10 um, vsg 0.2 V at ff keeps the pair saturated
xl1 on cm vdd vdd sg13_lv_pmos w=80u l=2u ng=8
xl2 op cm vdd vdd sg13_lv_pmos w=80u l=2u ng=8
* 1.69 MOhm at tt for a gain of 15 at ff, the midpoint sets the load gates
xr1 on cm vss rhigh w=0.5u l=570u b=0
xr2 op cm vss rhigh w=0.5u l=570u b=0

* strongarm latch, evaluates while strobe is high
* tail switch
xt sa strobe vss vss sg13_lv_nmos w=1u l=0.13u
* 1 um2 inputs, their offset divided by the preamp gain
xa1 da op sa vss sg13_lv_nmos w=2u l=0.5u
xa2 db on sa vss sg13_lv_nmos w=2u l=0.5u
* cross-coupled pair, l=0.26u for matching
xn1 outa outb da vss sg13_lv_nmos w=2u l=0.26u
xn2 outb outa db vss sg13_lv_nmos w=2u l=0.26u
xp1 outa outb vdd vdd sg13_lv_pmos w=1u l=0.26u
xp2 outb outa vdd vdd sg13_lv_pmos w=1u l=0.26u
* precharge to vdd while strobe is low
xr3 outa strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr4 outb strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr5 da strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr6 db strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Two matched inverters on each side keep the NAND latch off outa and outb.
* Driven directly, the latch loaded them unequally and every decision went
* the way of the previous one. The first inverters switch low, near 0.4 V,
* because both outputs dip together before a slow decision resolves.
xia1p ia outa vdd vdd sg13_lv_pmos w=0.15u l=1u
xia1n ia outa vss vss sg13_lv_nmos w=0.6u l=0.13u
xib1p ib outb vdd vdd sg13_lv_pmos w=0.15u l=1u
xib1n ib outb vss vss sg13_lv_nmos w=0.6u l=0.13u
xia2p sn ia vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xia2n sn ia vss vss sg13_lv_nmos w=0.15u l=0.13u
xib2p rn ib vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib2n rn ib vss vss sg13_lv_nmos w=0.15u l=0.13u

* nand latch, holds decision between strobes
* minimum logic devices
xq1p q sn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq2p q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xq1n q sn nq vss sg13_lv_nmos w=0.3u l=0.13u
xq2n nq qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xqb1p qb rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqb2p qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqb1n qb rn nqb vss sg13_lv_nmos w=0.3u l=0.13u
xqb2n nqb q vss vss sg13_lv_nmos w=0.3u l=0.13u

* output inverter
xop decision qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xon decision qb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
