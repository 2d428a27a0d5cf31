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

* strongarm latch, evaluates from the strobe's rise until it has decided
* tail switch
xt sa evaluate vss vss sg13_lv_nmos w=1u l=0.13u
* 1 um2 inputs, their offset divided by the preamp gain
xa1 da op sa vss sg13_lv_nmos w=2u l=0.5u
xa2 db on sa vss sg13_lv_nmos w=2u l=0.5u
* cross-coupled pair, l=0.26u for matching
xn1 outa outb da vss sg13_lv_nmos w=2u l=0.26u
xn2 outb outa db vss sg13_lv_nmos w=2u l=0.26u
xp1 outa outb vdd vdd sg13_lv_pmos w=1u l=0.26u
xp2 outb outa vdd vdd sg13_lv_pmos w=1u l=0.26u
* precharge to vdd while not evaluating
xr3 outa evaluate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr4 outb evaluate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr5 da evaluate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr6 db evaluate vdd vdd sg13_lv_pmos w=0.5u l=0.13u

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

* self-timed evaluation
* The latch is precharged as soon as it has decided, not when the strobe falls.
* Held in evaluation for the whole half period, its inputs' decision-dependent
* charge leaked through the preamp load and was still there at the next strobe.
* undecided falls when either first inverter has switched
xund1p undecided_mid ia vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xund2p undecided ib undecided_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xund1n undecided ia vss vss sg13_lv_nmos w=0.3u l=0.13u
xund2n undecided ib vss vss sg13_lv_nmos w=0.3u l=0.13u
* stop is set by the decision and cleared while strobe is low
xstop1p stop undecided vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xstop2p stop armed vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xstop1n stop undecided stop_mid vss sg13_lv_nmos w=0.3u l=0.13u
xstop2n stop_mid armed vss vss sg13_lv_nmos w=0.3u l=0.13u
xarm1p armed strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xarm2p armed stop vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xarm1n armed strobe armed_mid vss sg13_lv_nmos w=0.3u l=0.13u
xarm2n armed_mid stop vss vss sg13_lv_nmos w=0.3u l=0.13u
* evaluate while strobe is high and armed
xhalt1p halt strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhalt2p halt armed vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhalt1n halt strobe halt_mid vss sg13_lv_nmos w=0.3u l=0.13u
xhalt2n halt_mid armed vss vss sg13_lv_nmos w=0.3u l=0.13u
* drives the tail switch and four precharge gates
xevp evaluate halt vdd vdd sg13_lv_pmos w=1u l=0.13u
xevn evaluate halt vss vss sg13_lv_nmos w=0.5u l=0.13u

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
