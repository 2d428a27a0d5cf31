.subckt comparator vdd vss vtail busy inp inn strobe decision

* Estimated wire loads, 0.15 fF per um of Metal1 or Metal2, at least 1 fF a net,
* from a floorplan about 90 um by 80 um: the PMOS loads in two rows of 16
* fingers (45 um by 22 um) along vdd, the two rhigh serpentines (19 strips of
* 30 um each) below them, the input pair in common centroid (two rows of four
* fingers, 52 um by 15 um) with the tail below it, and the latch, inverters and
* logic in a column of about 20 by 35 um on the right.
* tail: tail drain to the enable switch, 6 um
cwire_tail tail vss 1f
* src: along the pair's sources in both rows and down to the enable switch, 62 um
cwire_src src vss 9f
* on, op: pair drain up past the resistors to the load rows (60 + 45 um), to the
* resistor's end (5 um) and across to the latch input (30 um), 140 um each
cwire_on on vss 21f
cwire_op op vss 21f
* cm: resistor midpoint to the 32 load gates along both rows, 90 um
cwire_cm cm vss 14f
* latch: tail node, input drains and outputs, 8, 8 and 15 um
cwire_sa sa vss 1.2f
cwire_da da vss 1.2f
cwire_db db vss 1.2f
cwire_outa outa vss 2.3f
cwire_outb outb vss 2.3f
* isolating inverters, 10 um to the second inverter and the NOR, 8 um to the NAND latch
cwire_ia ia vss 1.5f
cwire_ib ib vss 1.5f
cwire_sn sn vss 1.2f
cwire_rn rn vss 1.2f
* stop logic, gates a few um apart, 2 to 6 um a net
cwire_undecided undecided vss 1f
cwire_undecided_mid undecided_mid vss 1f
cwire_stop stop vss 1f
cwire_stop_mid stop_mid vss 1f
cwire_armed armed vss 1f
cwire_armed_mid armed_mid vss 1f
cwire_halt halt vss 1f
cwire_halt_mid halt_mid vss 1f
* evaluate: to the tail switch and the four precharge gates across the latch, 30 um
cwire_evaluate evaluate vss 4.5f
* NAND latch, 8 um cross connections and 2 um stacks
cwire_q q vss 1.2f
cwire_qb qb vss 1.2f
cwire_nq nq vss 1f
cwire_nqb nqb vss 1f
* decision: output inverter to the cell's edge, 10 um
cwire_decision decision vss 1.5f

* preamplifier, on only while busy
* four times the 4u/4u vtail diode. It carries 6 uA at tt rather than 4 uA,
* because its drain sits 0.4 V above the diode's. Twice the current of the
* first circuit raises the pair's and the loads' gm at the same capacitance, so
* the gain rises and the output time constant stays put.
xtail tail vtail vss vss sg13_lv_nmos w=16u l=4u ng=2
* enable switch in deep triode, a few mV of drop
xen src busy tail vss sg13_lv_nmos w=1u l=0.5u
* W*L 312 um2 each for the offset (0.31 mV sigma, Pelgrom), gm/ID 17 at 3 uA
* each; l=12u rather than 8u lifts vgs, which leaves the pair 37 mV above vdsat
* at ff, and its gates take 1.76 pF each from the IF nodes
xm1 on inp src vss sg13_lv_nmos w=26u l=12u ng=4
xm2 op inn src vss sg13_lv_nmos w=26u l=12u ng=4
* gm/ID 27 at 3 uA in fingers of 10 um, vsg 0.22 V at ff keeps the pair saturated;
* 320 um2 each, twice the first circuit's at the same current density
xl1 on cm vdd vdd sg13_lv_pmos w=160u l=2u ng=16
xl2 op cm vdd vdd sg13_lv_pmos w=160u l=2u ng=16
* 1.69 MOhm at tt, the midpoint sets the load gates
xr1 on cm vss rhigh w=0.5u l=570u b=0
xr2 op cm vss rhigh w=0.5u l=570u b=0

* strongarm latch, evaluates from the strobe's rise until it has decided
* tail switch
xt sa evaluate vss vss sg13_lv_nmos w=1u l=0.13u
* 2 um2 inputs, their offset divided by the preamp gain; wider than the first
* circuit's for gm/ID under the same tail switch, not longer, because their
* gate charge kicks the preamplifier outputs at every strobe
xa1 da op sa vss sg13_lv_nmos w=4u l=0.5u
xa2 db on sa vss sg13_lv_nmos w=4u l=0.5u
* Cross-coupled pairs, 16 times the first circuit's area at the same W/L: at ff
* the NMOS pair of 0.52 um2 gave 0.7 mV of input-referred offset and the PMOS
* pair the next most of the latch's share (benches/comparator_groups.py).
xn1 outa outb da vss sg13_lv_nmos w=8u l=1.04u
xn2 outb outa db vss sg13_lv_nmos w=8u l=1.04u
xp1 outa outb vdd vdd sg13_lv_pmos w=4u l=1.04u
xp2 outb outa vdd vdd sg13_lv_pmos w=4u l=1.04u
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
