============
Design notes
============

Gopmix is a micropower double-balanced Gilbert mixer for an impedance-sensor chip on IHP SG13G2. It mixes the sensor's 1.1 MHz carrier with a 1 MHz LO down to a 100 kHz IF, and trims its own output offset once after enable. A six-bit current DAC steers current into the IF outputs, a clocked comparator reads the sign of the output offset, and the cal_sar logic searches the code. The analog cells are hand-written SPICE netlists of the kit's sg13_lv devices, rhigh resistors and cap_cmim capacitors. The Gilbert core is also drawn, and cal_sar is RTL that runs in co-simulation and through the stock digital flow.

Figures are simulated in ngspice with the kit's models through ``signoff sim signoff/gopmix.toml BENCH --corner CORNER``. They come from the hand-written schematics unless they name the extracted core or the Verilog-A model, and from nominal matching unless a seed is named. Mismatch figures marked as estimates come from the kit's Pelgrom coefficients (3.9 mV um for sg13_lv NMOS, 2.2 mV um for PMOS) and not from a simulation.

Cells
=====

``sizing/gmid.py`` sweeps a 10 um sg13_lv NMOS and PMOS at seven lengths (0.13 to 8 um) at each corner, with the drain 0.3 V from the source, and keeps drain current, gm, gds, threshold, gate capacitance and noise densities per um of width. At L = 1 um and tt the weak-inversion plateau of gm/ID is 31.5 /V, so the slope factor is 1.23. ``sizing/core.py`` and ``sizing/periphery.py`` size every device from these tables and print each size with its gm/ID, current and reason. The degenerated gain is taken as (2/pi) gm R_L / (1 + n gm Rs), with gm at the real inversion level of the pair (gm/ID 29 at tt, 92% of the plateau).

The device tables below take gm/ID and drain current from one run of ``benches/operating_point.sp`` on the schematic at tt, made with ``signoff sim signoff/gopmix.toml operating_point --corner tt --schematic``. The deck places the leaves as gopmix does with pd low, as in normal operation, feeds ibias from the mixer bench's PMOS mirror and mutes the sensor at 0.65 V through 10 kOhm. It holds the LO at the low level of the mixer bench's pulse and cal_sar's outputs at their levels with en low, which are code 100000 with strobe, busy and done low. With the LO low, lop is low and lon high, so the two quad devices whose gates are on lon conduct and the other two are off. A second operating point raises busy with the strobe still low, as between two strobes of the search, for the comparator. At a DC operating point the LO buffer, the DAC's bit inverters and the comparator's latch and logic carry only leakage, so their tables give each device's state (on or off) in place of gm/ID, with the leakage current that the run printed.

Bias
----

The bias cell turns the chip's 1 uA reference into two gate lines. vtail is the gate of an NMOS diode of 4u/4u, and every NMOS current source in the mixer (the core's tail and the comparator's preamplifier tail) is a copy of it. vbp is the gate of a PMOS diode of 8u/4u fed by an NMOS copy, and the core's bleed sources and the DAC's unit sources copy it. The reference enters at ibias and reaches the NMOS diode's drain (node diode) through an NMOS switch (xswitch) that opens when pd is high. An 11 kOhm rhigh from diode to vtail filters the line, and a 96 fF cap_cmim decouples diode. Two long pulls hold vtail at vss and vbp at vdd while pd is high.

.. list-table:: bias devices, schematic at tt, ``signoff sim signoff/gopmix.toml operating_point --corner tt --schematic``
   :header-rows: 1
   :widths: 13 13 20 9 11 34

   * - Instance
     - Device
     - Size
     - gm/ID (1/V)
     - I_D
     - Reason for the size
   * - xdiode
     - sg13_lv_nmos
     - w=4u l=4u
     - 18.3
     - 1.011 uA
     - the NMOS reference width that every vtail copy counts in
   * - xrfilter
     - rhigh
     - w=0.5u l=3.3u, 11 kOhm
     - 
     - 100 pA
     - filters vtail and carries no DC current but the leakage of the gates and of xpullt, so vtail equals the diode's drain
   * - xcbias
     - cap_cmim
     - w=8u l=8u, 96 fF
     - 
     - 
     - decouples the diode's drain, which otherwise has a few fF behind a current source
   * - xcopy
     - sg13_lv_nmos
     - w=3.3u l=4u
     - 17.6
     - 0.964 uA
     - narrower than the diode because its drain sits higher (1.22 uA at 4u)
   * - xpref
     - sg13_lv_pmos
     - w=8u l=4u
     - 14.9
     - 0.964 uA
     - the PMOS reference width that the bleed and the DAC count in
   * - xswitch
     - sg13_lv_nmos
     - w=1u l=0.5u
     - 1.5 (triode)
     - 1.011 uA
     - switch from ibias to diode, whose drain sits near 0.26 V, so an NMOS alone is well on; the length keeps the open pin's leakage low
   * - xpdinvp, xpdinvn
     - pmos, nmos
     - w=0.6u, 0.3u, l=0.13u
     - on, off
     - 28 pA, 5.3 pA
     - inverter from pd to pdb for the switch and xpullb, near minimum
   * - xpullt
     - sg13_lv_nmos
     - w=0.3u l=1u
     - off
     - 51 pA
     - holds vtail at vss while pd is high, long and narrow to keep its off leakage low
   * - xpullb
     - sg13_lv_pmos
     - w=0.3u l=1u
     - off
     - 0.74 pA
     - holds vbp at vdd while pd is high, as xpullt

The bench current of 1.011 uA is the output of the mixer bench's PMOS mirror. The copy into the PMOS reference carries 0.964 uA, 5% below the diode, so every vbp copy runs at that fraction.

The bias cell has no bench of its own. ``benches/core.sp`` simulates it with the core and the load, and ``benches/supply.sp`` prints its supply current with the 1 uA bench current (bias_ua).

Gilbert core
------------

The core converts the differential carrier at rfp and rfn into a current with a degenerated NMOS pair, and the switching quad commutates that current between ifp and ifn at the LO rate. The tail sinks 16 uA. A PMOS bleed on each of the pair's drains supplies 47% of the pair's current, so the quad and the loads carry only about 4.4 uA a side and the loads can be 48 kOhm at a drop of 0.2 V. The core is drawn (see the layout record), and the mixer is signed off with its extracted netlist.

.. list-table:: gilbert_core devices, schematic at tt, lop low and lon high, ``signoff sim signoff/gopmix.toml operating_point --corner tt --schematic``
   :header-rows: 1
   :widths: 16 13 18 9 11 33

   * - Instance
     - Device
     - Size
     - gm/ID (1/V)
     - I_D
     - Reason for the size
   * - xtail
     - sg13_lv_nmos
     - w=60u l=4u ng=15
     - 17.9
     - 16.44 uA
     - 15 reference fingers, above their ratio because the drain sits 0.17 V above the diode's
   * - xrdegp, xrdegn
     - rhigh
     - w=6u l=1.11u, 281 Ohm
     - 
     - 8.220 uA
     - n gm Rs = 0.08, kept small because the pair's drain conductance already costs gain
   * - xinp, xinn
     - sg13_lv_nmos
     - w=100u l=1u ng=10
     - 29.5
     - 8.220 uA
     - W L of 100 um2 for 1/f noise and matching, near the weak-inversion plateau
   * - xquadpn, xquadnn
     - sg13_lv_nmos
     - w=1.2u l=1u
     - 11.4
     - 4.358 uA
     - on (gate on lon), widened to lower the impedance of the pair's drains, against the headroom at ss
   * - xquadpp, xquadnp
     - sg13_lv_nmos
     - w=1.2u l=1u
     - off
     - under 1 fA
     - off (gate on lop), same size as the other two
   * - xbleedp, xbleedn
     - sg13_lv_pmos
     - w=32u l=4u ng=4
     - 14.9
     - 3.862 uA
     - four reference widths, 47% of the pair's current

``benches/core.sp`` simulates bias, gilbert_core and gilbert_load with a bench LO whose edges cross at 3/4 of vdd, the carrier at 20 mV peak differential through 10 kOhm, and 2 pF per output, over a 10 us window after 10 us of settling. It prints conv_gain_db, lo_rejection_db, rf_rejection_db, supply_ua, if_cm_v, out_offset_mv, tail_v, mix_v, the least drain-source margins quad_vds_min_v and pair_vds_min_v, and tail_v_cm600 (the tail's drain with the inputs at 0.6 V). ``benches/noise.sp`` holds the quad in each LO state and prints the input-referred noise at 100 kHz of each, and its post script prints the worse as input_noise_nv. ``signoff/gilbert_core.toml`` checks the drawn core (DRC, LVS, extraction and the core bench on the extracted netlist).

Gilbert load
------------

The load cell holds the two rhigh load resistors, 48 kOhm a side at tt, and the capacitor across the outputs that sets the IF pole with the next stage's 2 pF per side. Each load is four series segments, so that the two sides can be interleaved in layout.

.. list-table:: gilbert_load devices, schematic at tt, code 100000, ``signoff sim signoff/gopmix.toml operating_point --corner tt --schematic``
   :header-rows: 1
   :widths: 20 11 22 9 11 27

   * - Instance
     - Device
     - Size
     - gm/ID (1/V)
     - I_D
     - Reason for the size
   * - xrp1 to xrp4
     - rhigh
     - w=2u l=16.86u each, 48 kOhm in series
     - 
     - 4.170 uA
     - 0.2 V of drop at tt, four segments for interleaving
   * - xrn1 to xrn4
     - rhigh
     - w=2u l=16.86u each, 48 kOhm in series
     - 
     - 4.164 uA
     - as xrp1 to xrp4
   * - xcifp, xcifn
     - cap_cmim
     - w=33.4u l=33.4u each, 3.35 pF across
     - 
     - 
     - IF pole at 380 kHz with 2 pF per side, two halves in opposite orientation so that the plate parasitics on ifp and ifn are equal

Each load carries the on quad device's 4.358 uA less the DAC's current into its side, which at code 100000 is 187.5 nA into ifp (bits 0 to 4) and 193.5 nA into ifn (bit 5).

``benches/load_ac.sp`` loads the cell with 2 pF per side and prints r_load_kohm, drop_v, pole_khz and loss_100k_db. ``benches/rhigh_noise.sp`` compares the rhigh noise of ngspice's .noise with 4kTR and prints noise_nv, thermal_nv, noise_ratio, r_kohm and loaded_noise_nv.

LO buffer
---------

The LO buffer squares the 1 MHz LO into lop and lon for the quad's gates. Its input gate is a NOR of lo and pd, which inverts lo while pd is low, and drives two paths, one through an inverter and one through a transmission gate with about the same delay, so that b1 and b2 switch together in antiphase. The PMOS on lo sits next to the gate's output a, so the inner node i0 between the two series PMOS holds still while the LO runs. The first circuit joined b1 and b2 with a weak keeper pair, which is removed (see the design failures). Equal inverter chains follow, and each output stage has a strong pull-up and a weak, long pull-down. lop and lon therefore rise fast and fall slowly, and cross near 0.74 vdd on both edges, so all four quad devices conduct through every edge and the pair's drains never see an open quad. The buffer is sized for 22 fF per output, of which two quad gates take 7 fF of charge per edge.

.. list-table:: lo_buffer devices, schematic at tt, lo and pd low (a high, b1 low, b2 high, c1 high, c2 low, lop low, lon high), ``signoff sim signoff/gopmix.toml operating_point --corner tt --schematic``
   :header-rows: 1
   :widths: 11 13 17 8 10 41

   * - Instance
     - Device
     - Size
     - State
     - I_D
     - Reason for the size
   * - xi0pd
     - sg13_lv_pmos
     - w=0.8u l=0.13u
     - on
     - 59 pA
     - series PMOS on pd at the supply. At 0.8u the delays from the LO's two edges to lop and lon match within 0.05 ns at tt
   * - xi0p
     - sg13_lv_pmos
     - w=0.8u l=0.13u
     - on
     - 45 pA
     - series PMOS on lo next to a, as xi0pd
   * - xi0n
     - sg13_lv_nmos
     - w=0.3u l=0.13u
     - off
     - 5.3 pA
     - pull-down on lo, minimum, so the 1 kOhm source sees about 2 fF
   * - xi0npd
     - sg13_lv_nmos
     - w=0.3u l=0.13u
     - off
     - 5.3 pA
     - pull-down on pd, as xi0n
   * - xi1p
     - sg13_lv_pmos
     - w=0.6u l=0.13u
     - off
     - 30 pA
     - splitter inverter, minimum
   * - xi1n
     - sg13_lv_nmos
     - w=0.3u l=0.13u
     - on
     - 42 pA
     - as xi1p
   * - xtgp
     - sg13_lv_pmos
     - w=0.6u l=0.13u
     - on
     - 14 pA
     - transmission gate, passes a with about the inverter's delay
   * - xtgn
     - sg13_lv_nmos
     - w=0.3u l=0.13u
     - off
     - under 1 fA
     - as xtgp
   * - xc1p, xc1n
     - pmos, nmos
     - w=0.6u, 0.3u, l=0.13u
     - on, off
     - 58 pA, 5.3 pA
     - equal chains near minimum, each drives one output gate
   * - xc2p, xc2n
     - pmos, nmos
     - w=0.6u, 0.3u, l=0.13u
     - off, on
     - 30 pA, 42 pA
     - as xc1p and xc1n
   * - xo1p, xo2p
     - sg13_lv_pmos
     - w=0.6u l=0.13u
     - off, on
     - 30 pA, 42 pA
     - strong pull-up for a fast rise into 22 fF
   * - xo1n, xo2n
     - sg13_lv_nmos
     - w=0.15u l=0.4u
     - on, off
     - 54 pA, 29 pA
     - weak pull-down, 0.4u long so that the fall stays slower than the rise

``benches/lo_buffer.sp`` drives the buffer from a 1 kOhm source and loads each output with the top level's 10.5 fF of wire and the reference core's own lop and lon (see the record of the block benches at the core's operating point). It prints cross_rise_frac, cross_fall_frac and cross_min_frac (the crossing of lop and lon as a fraction of vdd), skew_ns, supply_ua, quad_gate_ff (the charge of the quad's gates per edge as a capacitance) and mix_v.

Trim DAC
--------

The trim DAC has six binary-weighted bits of one PMOS unit source, copied from vbp at the reference's own length. A set bit steers its current into ifn and a clear bit into ifp, so every code keeps the total current and moves only the difference. Code 100000 is the middle of the range. Each unit is a stack of eight 0.3u/4u devices in series, and a bit of weight w holds w stacks in parallel (m = w), so that the columns of a drawn DAC share their nodes as the schematic does.

.. list-table:: trim_dac_bit devices, schematic at tt, code 100000, ``signoff sim signoff/gopmix.toml operating_point --corner tt --schematic``
   :header-rows: 1
   :widths: 12 13 20 13 13 29

   * - Instance
     - Device
     - Size
     - gm/ID (1/V)
     - I_D
     - Reason for the size
   * - xs1 to xs8
     - sg13_lv_pmos
     - w=0.3u l=4u, m = weight, eight in series
     - 9.9 (xs1) rising to 25.6 to 25.7 (xs8)
     - 6.05 nA per unit
     - copies the 8u/4u reference at its own length. The ideal ratio asks for six in series, but the narrow devices conduct 1.34 times more per um than the reference
   * - xwn, xwp
     - sg13_lv_pmos
     - w=0.3u l=0.5u
     - on: 1.44 to 1.45, off
     - on: the bit's current, off: under 1 fA
     - steering pair, fully on with the gate at vss (microvolts of drop), 0.5u long to cut the off leakage
   * - xip, xin
     - pmos, nmos
     - w=0.3u, 0.15u, l=0.13u
     - on, off (bit clear) or off, on (bit set)
     - 7.7 pA, 3.3 pA or 14 pA, 21 pA
     - complement of t for xwn, minimum devices

.. list-table:: trim DAC bits, schematic at tt, code 100000, ``signoff sim signoff/gopmix.toml operating_point --corner tt --schematic``
   :header-rows: 1

   * - Bit
     - Weight
     - Stack current at xs8
     - gm/ID of xs8 (1/V)
     - Steered into
   * - 0
     - 1
     - 6.046 nA
     - 25.67
     - ifp
   * - 1
     - 2
     - 12.10 nA
     - 25.67
     - ifp
   * - 2
     - 4
     - 24.20 nA
     - 25.67
     - ifp
   * - 3
     - 8
     - 48.39 nA
     - 25.66
     - ifp
   * - 4
     - 16
     - 96.78 nA
     - 25.65
     - ifp
   * - 5
     - 32
     - 193.5 nA
     - 25.63
     - ifn

Only xs8, the device next to the steering node, is saturated, and the devices above it run in triode with a gm/ID that falls towards the supply. The unit current here (6.05 nA) follows the PMOS reference's 0.964 uA. The DAC bench feeds its own PMOS reference diode with 1 uA and reads 6.24 to 6.27 nA for bit 0 at tt (see the records).

``benches/trim_dac.sp`` holds the outputs at the IF common mode of a reference core (``benches/core_reference.spice``), sets each bit alone, and prints bitN_step_na and bitN_sign for every bit, dac_min_sign (the least sign, 1 when every set bit raises the current into ifn), trim_range_mv (the smaller side of the range), lsb_mv, total_ua, and the reference core's if_cm_v and r_load_kohm.

Comparator
----------

The comparator has a continuous-time preamplifier followed by a StrongARM latch. The preamplifier is an NMOS pair on a tail of four vtail copies, switched on by busy, with PMOS loads whose gates sit on the midpoint of two rhigh resistors across the outputs. The resistors set the differential gain, and the loads and resistors close a common-mode loop. The StrongARM evaluates from the strobe's rise until it has decided. A NOR of the first isolating inverters then sets a stop latch, which strobe low clears, and the latch is precharged at once, so no decision-dependent charge is left on the preamplifier's outputs at the next strobe. Two matched inverters per side isolate the StrongARM's outputs from a NAND latch, which holds decision between strobes. Every inner net carries an estimated wire load (see the comparator's wire loads in the records).

.. list-table:: comparator devices, schematic at tt, busy high and strobe low (between strobes), ``signoff sim signoff/gopmix.toml operating_point --corner tt --schematic``
   :header-rows: 1
   :widths: 16 13 19 9 11 32

   * - Instance
     - Device
     - Size
     - gm/ID (1/V)
     - I_D
     - Reason for the size
   * - xtail
     - sg13_lv_nmos
     - w=16u l=4u ng=2
     - 16.3
     - 6.013 uA
     - four vtail copies, 6 uA rather than 4 uA because the drain sits 0.4 V above the diode's
   * - xen
     - sg13_lv_nmos
     - w=1u l=0.5u
     - 6.2 (triode)
     - 6.013 uA
     - enable switch on busy in deep triode, a few mV of drop
   * - xm1, xm2
     - sg13_lv_nmos
     - w=26u l=12u ng=4
     - 16.95, 16.94
     - 3.004, 3.009 uA
     - W L of 312 um2 for the offset, 12u long to lift vgs and keep the pair 37 mV above vdsat at ff. Its gates take 1.76 pF each from the IF nodes
   * - xl1, xl2
     - sg13_lv_pmos
     - w=160u l=2u ng=16
     - 27.7
     - 3.006, 3.007 uA
     - fingers of 10 um, vsg of 0.22 V at ff keeps the pair saturated
   * - xr1, xr2
     - rhigh
     - w=0.5u l=570u, 1.69 MOhm
     - 
     - 1.92, 1.99 nA
     - the midpoint sets the load gates, and the value sets the gain
   * - xt
     - sg13_lv_nmos
     - w=1u l=0.13u
     - off
     - 21 pA
     - tail switch on evaluate
   * - xa1, xa2
     - sg13_lv_nmos
     - w=4u l=0.5u
     - off
     - 9.7, 12 pA
     - 2 um2, wider for gm/ID under the same tail switch but not longer, because their gate charge kicks the preamplifier's outputs at every strobe
   * - xn1, xn2
     - sg13_lv_nmos
     - w=8u l=1.04u
     - off
     - under 0.1 pA
     - cross-coupled pair, 16 times the first circuit's area at the same W/L, for the latch's share of the offset at ff
   * - xp1, xp2
     - sg13_lv_pmos
     - w=4u l=1.04u
     - off
     - under 0.1 pA
     - as xn1 and xn2
   * - xr3 to xr6
     - sg13_lv_pmos
     - w=0.5u l=0.13u
     - on
     - 15 to 25 pA
     - precharge of outa, outb, da and db to vdd while not evaluating
   * - xia1p, xib1p / xia1n, xib1n
     - pmos / nmos
     - w=0.15u l=1u / w=0.6u l=0.13u
     - off / on
     - 0.3 pA / 21 pA
     - first isolating inverters, which switch low (near 0.4 V) because both outputs dip together before a slow decision resolves
   * - xia2p, xib2p / xia2n, xib2n
     - pmos / nmos
     - w=0.3u / w=0.15u, l=0.13u
     - on / off
     - 14, 8.8 pA / 3.3 pA
     - second isolating inverters, so that the NAND latch loads outa and outb equally
   * - xund1p, xund2p / xund1n, xund2n
     - pmos / nmos
     - w=0.6u / w=0.3u, l=0.13u
     - on / off
     - 35, 25 pA / 5.3 pA
     - NOR, undecided falls when either first inverter has switched
   * - xstop, xarm, xhalt (12 devices)
     - pmos, nmos
     - w=0.3u l=0.13u
     - 
     - under 0.1 pA to 41 pA
     - stop latch of two NANDs and the NAND of strobe and the stop latch, minimum logic
   * - xevp, xevn
     - pmos, nmos
     - w=1u, 0.5u, l=0.13u
     - off, on
     - 45, 81 pA
     - drives the tail switch and the four precharge gates
   * - xq1p to xqb2n (8 devices), xop, xon
     - pmos, nmos
     - w=0.3u l=0.13u, output w=0.6u and 0.3u
     - 
     - under 0.1 pA to 41 pA
     - NAND latch and output inverter, minimum logic

With busy low, as with en low, the preamplifier carries only leakage (227 pA in xtail). The NAND latch's state at a DC operating point is arbitrary, and the run found opposite states with busy low and high.

``benches/comparator.sp`` drives the comparator through 45 kOhm and 2 pF per input at the reference core's IF common mode. It searches the offset by bisection over +-4 mV and prints offset_mv and offset_signed_mv, then decision_right (right decisions at +-0.1 mV about the offset), preamp_gain, preamp_tau_us, decision_ns at 0.1 mV, kick_mv, busy_ua and idle_ua. ``benches/comparator_kick.sp`` drives it through gilbert_load and prints kick_memory_mv and kick_if_mv (the shift one strobe later between opposite decision histories, input-referred and at the IF nodes), memory_single_mv, memory_double_mv, history_right and preamp_gain. ``benches/comparator_loop.py`` opens the common-mode loop at the load gates and runs ``benches/comparator_loop.sp``, which prints phase_margin_deg, unity_gain_mhz, loop_gain_db, low_phase_deg, peak_mhz, closed_loop_peaking, pole_from_margin_mhz and quality_from_margin, and the script adds closed_loop_pole_mhz, closed_loop_q, margin_from_poles_deg and pole_fit_error. ``benches/comparator_groups.py`` (``make comparator-groups``) splits the offset by device group.

cal_sar
-------

cal_sar runs the offset search. It is written in SystemVerilog (``rtl/cal_sar.sv`` with the clock gate in ``rtl/clock_gate.sv``), and every register changes on the falling edge of clk (16/3 MHz, 187.5 ns), so that the comparator's strobe can be the high phase of the clock. In the mixer's simulations the RTL runs as a Verilator library through d_cosim (``cells/cal_sar.spice``). Kit buffers (sg13g2_buf_1) drive its outputs and buffer en, lo_sense and decision, and clk goes straight to its input bridge. The bridges switch at vdd/2. For the layout, ``flow/flow.py`` takes the same RTL with the kit's clock gate sg13g2_lgcp_1 through the stock flow.

.. list-table:: cal_sar ports
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 16/3 MHz clock, its edges 1/32 of an LO period after the LO's edges in the mixer bench
   * - en
     - input
     - low holds the logic in reset, and its rise is released through a two-flop synchroniser
   * - lo_sense
     - input
     - the LO (lop in gopmix), through a three-flop synchroniser
   * - decision
     - input
     - the comparator's decision, sampled on the falling clock edge after each strobe
   * - trim[5:0]
     - output
     - the trial or final code, to the DAC's t5 to t0
   * - strobe
     - output
     - the high phase of the gated clock in each bit's votes (9 to 16 clocks), after its settling
   * - busy
     - output
     - en and not done, which switches the comparator's preamplifier on
   * - done
     - output
     - set when the search ends

.. list-table:: cal_sar registers (34, all on the gated clock)
   :header-rows: 1
   :widths: 18 7 20 55

   * - Register
     - Bits
     - Clock
     - Function
   * - run_meta, run
     - 2
     - gated, cleared by en low
     - reset release, run holds the rest in reset
   * - state.searching
     - 1
     - gated
     - the search is running
   * - state.done
     - 1
     - gated
     - the search has ended, drives done
   * - state.step
     - 5
     - gated
     - clocks within the wait (0 to 29), or within a bit: from the bit's settling start (12, 0, 3, 5, 8 and 10 for bits 5 to 0) to 15 settling, then 16 to 31 voting
   * - state.lo_rises
     - 3
     - gated
     - LO rising edges seen during the wait, counted up to 4 beside the clocks and cleared while the LO is lost
   * - state.bit_index
     - 3
     - gated
     - the bit on trial, 5 down to 0
   * - state.code
     - 6
     - gated
     - the trial code, drives trim
   * - state.votes
     - 5
     - gated
     - decisions of 1 so far in this bit's window
   * - lo_meta, lo_sync, lo_prev
     - 3
     - gated, reset high by run
     - LO synchroniser and edge detector, reset high so that an LO already high at release gives no false rising edge
   * - lo_timer
     - 5
     - gated, cleared by run
     - clocks since the last LO edge, lo_lost at 22

The state fields are one packed struct with a single idle value (not searching, not done, step 0, no LO rises, bit 5 on trial, code 100000, no votes), which both the reset and the restart after an LO lost during the search load. An LO lost during the wait clears only the count of its rising edges, so the count of clocks goes on. The clock gate is enabled while done is low, so after done no flop is clocked, the watchdog's included, and only the gate's clock pin sees the free clock: the code holds whether the LO runs or not.

``benches/cal_sar.sp`` runs the co-simulated logic with a behavioural comparator and DAC and kit buffers as transistors. It prints cal_time_us, final_code, residual_mv and strobe_after_done_mv for a positive offset, and the same figures prefixed neg\_, tie\_ and late\_ for a negative offset, a tie on the first bit and an LO that starts 10 us after en. For an LO lost during bit 4's votes and back 6 us later it prints lost_code and lost_busy (code and busy while it is away), lost_recal_time_us (from its return to done), lost_final_code and lost_residual_mv; for an LO lost after done, after_done_held and after_code_change. ``benches/logic.py`` (bench logic) runs the RTL in Icarus against the Verilog-A model and runs the reset test ``tests/cal_sar_reset.sv``, and ``flow/flow.py`` (bench flow) runs the stock flow. Both have their own records.

gopmix top level
----------------

gopmix places the leaves and the estimated wire loads of the nets between them. Every wire is 0.15 fF per um of Metal2 over field.

.. list-table:: gopmix instances
   :header-rows: 1
   :widths: 16 16 68

   * - Instance
     - Cell
     - Connections
   * - xbias
     - bias
     - pd and ibias in, vtail and vbp out
   * - xcore
     - gilbert_core
     - rfp, rfn, lop, lon, vtail, vbp, ifp, ifn
   * - xload
     - gilbert_load
     - ifp, ifn
   * - xlo
     - lo_buffer
     - pd and lo in, lop and lon out
   * - xdac
     - trim_dac
     - vbp, t0 to t5, ifp, ifn
   * - xcomparator
     - comparator
     - vtail, busy, strobe, ifp and ifn in, decision out
   * - xsar
     - cal_sar
     - clk, en, pd, lop as lo_sense, decision, t0 to t5, strobe, busy, done

.. list-table:: gopmix wire loads
   :header-rows: 1
   :widths: 40 30 30

   * - Nets
     - Route
     - Load
   * - lo, clk
     - from the chip's generators, about 300 um
     - 50 fF each
   * - pd
     - from the chip to the bias, the LO buffer and the logic, about 300 um
     - 50 fF
   * - en, rfp, rfn
     - from the chip, to their first gate
     - 20 fF each
   * - ibias
     - from the chip's reference
     - 30 fF
   * - ifp, ifn
     - across core, load, DAC and comparator, 200 um
     - 30 fF each
   * - lop, lon
     - LO buffer on the core's top edge to its side pins, 70 um
     - 10.5 fF each
   * - vtail, vbp
     - to the core, DAC and comparator, 170 um
     - 25 fF each
   * - strobe, busy, decision, t0 to t5
     - between the logic and the analog blocks, 100 um
     - 15 fF each

``benches/mixer.sp`` runs the whole mixer with the bench current from a PMOS mirror and 2 pF per output: the calibration, a power-down and its wake-up, then the downconversion of the carrier (see the mixer run's timeline). ``measure/mixer_post.py`` prints conv_gain_db, lo_rejection_db, cal_time_us, supply_ua, untrimmed_mv, untrimmed_early_mv, untrimmed_drift_mv, trimmed_mv, powerdown_ua, wake_time_us, wake_diff_us and wake_cm_us. ``benches/supply.sp`` prints the supply current by block after calibration at code 100000 (core_ua, bias_ua, lo_buffer_ua, dac_ua, comparator_ua, analog_ua) and if_cm_v. ``benches/ripple.py`` reruns the mixer netlist with mismatch on one group of devices at a time, ``benches/model.py`` fits the Verilog-A model against the transistors, and ``benches/operating_point.sp`` prints every device's drain current and gm/ID (``NAME_ua`` and ``NAME_gmid``, with the comparator's suffixed idle and busy). ``benches/mixer_late_lo.sp`` is the same deck with the LO starting 10 us after en, and runs from the crossings configuration only.

Calibration sequence
====================

The search runs once after en rises. It waits for the preamplifier, the LO and the IF to settle, then tries each bit from 5 down to 0: the IF settles for a count of clocks scaled to the bit's trial step, and up to 16 strobes vote. A bit is kept when more than half of its 16 decisions are 1, and its vote ends as soon as 9 decisions agree, because the other 7 can then change neither the bit nor a tie. Every length below counts falling edges of clk (187.5 ns each).

.. list-table:: cal_sar sequencer, from ``rtl/cal_sar.sv``
   :header-rows: 1
   :widths: 12 40 16 32

   * - State
     - Action
     - Length (clocks)
     - Moves on when
   * - Reset
     - en is low. run is cleared, the state holds its idle value (code 100000, done low), busy is low, and the watchdog is cleared.
     - while en is low
     - en rises
   * - Release
     - run_meta and then run are set on the gated clock.
     - 2
     - run is set
   * - Wait
     - busy is high, so the preamplifier settles. step counts 0 to 29, and beside it LO rising edges are counted up to 4. An LO missing for 22 clocks clears the count of its edges, not the count of clocks. No strobe.
     - 30, or until the fourth LO rise
     - step is 29 and four LO rises have been seen
   * - Bit trial, bits 5 to 0
     - The trial code is the kept bits with the bit on trial set. step starts at the bit's settling start and counts to 15 while the IF settles. Steps 16 to 31 each carry one strobe, and every decision of 1 adds a vote.
     - 4, 16, 13, 11, 8 and 6 of settling, then 9 to 16 of votes
     - 9 decisions of 1 or 9 of 0, or step 31. With more than 8 votes the bit is kept, and with fewer it is cleared. The next bit is set on trial, or done is set after bit 0.
   * - Tie
     - At step 31 the votes are exactly 8 of 16. The search ends on the trial code as it stands.
     - 0
     - done is set at once
   * - Done
     - done is high and busy low, the code holds, and the gated clock stops with every flop, the watchdog's included. An LO lost or found changes nothing.
     - until en falls
     - en low
   * - LO lost
     - During the search, 22 clocks (4.125 us) without an LO edge load the idle value, and hold it while the LO is missing. busy stays high.
     - while the LO is missing
     - the wait starts again from step 0 and needs four new LO rises
   * - Power-down
     - pd is high. clk stops at the logic's input, so no flop is clocked, and busy and strobe are low. Before done, pd clears run as en low does, and the state holds its idle value. After done, the state and the code hold.
     - while pd is high
     - pd falls. Before done, the release and the wait start again from step 0; after done nothing moves.

The settling of each bit follows from the IF time constant at ss, about 0.69 us with the wcs load. The trial step of bit k is 2^k LSB (bit 4's trial moves the code by 16 LSB either way), and the step has settled to half an LSB after (k + 1) ln 2 time constants; 0.7 more is the margin. That gives 2.87, 2.40, 1.92, 1.44 and 0.96 us for bits 4 to 0, and the counts give 3.00, 2.44, 2.06, 1.50 and 1.13 us. Bit 5 has no trial step of its own, since the code holds 100000 from en, so its 4 clocks only separate the wait from the first strobe. The first circuit gave every bit 16 clocks (3 us).

A search without a tie takes at most 2 + 30 + 58 + 6 x 16 = 186 falling clocks from en, 34.9 us, and at least 2 + 30 + 58 + 6 x 9 = 144 (27.0 us), when every bit's first 9 decisions agree; its first strobe falls in clock 36. With the LO running at en the wait ends on its clocks (6 us); with an LO that starts up to 10 us after en, it ends on the LO's fourth rise plus the synchroniser, and the search then takes at most 154 clocks (28.9 us), so done rises at most about 42.5 us after en. A tie ends the search at the end of its bit. The logic bench counts the same clocks and strobe windows. In the mixer bench the first falling edge comes 62.5 ns after en, so done rises at most 34.75 us after en.

Ending a vote at 9 is a change from the plan, which gives every bit 16 strobes. The bit and the tie rule come out as from 16 decisions: 9 of one kind leave at most 7 of the other, so the count can neither cross 8 the other way nor end at 8. Far from the trip point, where the ripple does not reach the threshold, every decision agrees and the vote ends after 9 strobes; near it, the ripple dithers the decisions and the vote runs longer. The strobes are the costliest events of the mixer run (see the run time), and the comparator and its kicks rest for the strobes saved. The logic bench reads the decisions that cal_sar took at each falling clock edge and checks that every window ends where this rule ends it.

Power-down
==========

pd high turns every analog current off and keeps the trim code, so a sensor that measures in bursts wakes the mixer without a new calibration. The chip's clock keeps running in power-down, and so does its LO.

.. list-table:: the cells in power-down
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - In power-down
   * - bias
     - xswitch opens the ibias pin from the diode's drain, so the chip's reference pulls the open pin to vdd and carries only leakage. xpullt holds vtail at vss, which turns off the core's tail and the comparator's preamplifier tail, and xpullb holds vbp at vdd, which turns off the bleed sources and the DAC's units.
   * - lo_buffer
     - The input gate is a NOR of lo and pd, so a rests low, lop high and lon low, and the LO pin moves only the NOR's two lo gates. The quad then rests with lop's pair on and no tail current to steer.
   * - gilbert_core, gilbert_load, trim_dac
     - No current flows, so the loads pull ifp and ifn to vdd, a defined level for the next stage.
   * - comparator
     - busy is low and vtail at vss, so the preamplifier is off, and the strobe stays low.
   * - cal_sar
     - The clock stop (one kit gate, the clk pin's only load) holds the clock low ahead of the clock gate, so no flop is clocked, and busy and strobe are low. A power-down after done keeps done and the code; one during the wait or the search clears run, and the search starts again from its wait once pd falls. en rising during power-down starts the search after pd falls.

When pd falls, the switch closes and the bench current charges vtail first: at ss it is within 2 mV of its value before the power-down 0.52 us after pd falls. vbp follows as the PMOS reference's copy turns on and pulls it down onto the bleed and DAC gates, within 2 mV after 2.79 us. While the tail is up and the bleed is not, the whole pair current flows through the loads, and the output common mode dips from 0.80 V to 0.57 V near 1 us before it recovers with the IF time constant. At ss and nominal matching the differential output is within 0.3 mV of its trimmed value 1.64 us after pd falls and the common mode within 5 mV after 3.36 us, so the common mode sets the wake-up time (a rerun of the ss mixer run at nominal matching with vtail, vbp and the bias cell's nodes saved, extracted core).

Each power-down figure has a slip that moves it. powerdown_ua rises with any current left on in power-down: the bias cell's pd pin tied low at the top level gives 18.4 uA at tt (the planted fault), and the LO buffer's input left as a plain inverter would add about its 0.095 uA of switching (supply bench at tt), which was not run. wake_time_us grows with a slower vbp, such as a weaker PMOS reference or more gate capacitance on the line, and with a larger mismatch seed, whose offset the loads carry alone while the bleed is off; with vbp's pull-up left out, vbp starts from wherever it drifted and the tt run took 7.56 us. current_powerdown_ua rises with any clock edge behind the clock stop (an sg13g2_nor2b_1 as the stop gate gives 0.114 uA, its inner inverter toggling with clk) and with every flop or gate added to the logic. untrimmed_drift_mv grows with a shorter start-up before en.

Records
=======

Each record names the run that made its figures and whether they come from the schematic, the extracted core or the Verilog-A model.

Block results
-------------

The design benches below are not rows of the specification. Each was run once at each corner on the schematic, with ``signoff sim signoff/gopmix.toml BENCH --corner CORNER``, before the 96 fF capacitor was added to the bias input. That capacitor carries no DC current, and the benches were not run again after it. The trim_dac, lo_buffer and comparator benches build their own reference diodes in place of the bias cell, and the lo_buffer bench then loaded each output with 60 fF, about three times the quad's gates. The lo_buffer figures below are from those sizes and that load. The mismatch runs and the resized LO buffer follow in their own sections.

.. list-table:: core (bias, gilbert_core and gilbert_load with a bench LO, 10 us window)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Target
   * - conv_gain_db
     - 14.73
     - 18.66
     - 10.55
     - 14.5 at tt, 9.5 at ff
   * - supply_ua
     - 18.2
     - 16.9
     - 19.2
     -
   * - if_cm_v
     - 0.993
     - 0.794
     - 1.179
     -
   * - tail_v_cm600 (tail drain at vcm_in 0.6 V)
     - 0.386
     - 0.294
     - 0.473
     - 0.2, 0.12, 0.3
   * - quad_vds_min_v
     - 0.177
     - 0.114
     - 0.216
     - 0.25, 0.10, 0.2
   * - pair_vds_min_v
     - 0.224
     - 0.147
     - 0.303
     -

The quad margin at tt (0.177 V) is below the plan's 0.25 V, because the quad was widened to lower the impedance of its source nodes. The quad is still saturated there. At ff with the supply at 1.08 V (``--at vdd=1.08``) the gain is 10.04 dB and the input pair's margin falls to 0.098 V.

.. list-table:: load_ac (gilbert_load with 2 pF per side) and rhigh_noise
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - r_load_kohm
     - 48.1
     - 69.9
     - 31.6
   * - pole_khz
     - 378.6
     - 242.1
     - 624.4
   * - loss_100k_db
     - 0.29
     - 0.68
     - 0.11
   * - noise_ratio (rhigh .noise against 4kTR)
     - 1.000
     - 1.000
     - 1.000

The rhigh resistors make their full thermal noise in ngspice's .noise, so the noise bench can rely on them.

.. list-table:: lo_buffer (60 fF per output), trim_dac and comparator
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cross_rise_v, cross_fall_v
     - 0.877, 0.859
     - 0.796, 0.784
     - 0.978, 0.961
   * - skew_ns
     - 0.131
     - 0.093
     - 0.068
   * - lo_buffer supply_ua
     - 0.19
     - 0.17
     - 0.24
   * - bit0_step_na ... bit5_step_na
     - 6.27 ... 200.7
     - 5.47 ... 175.1
     - 6.93 ... 220.8
   * - sign of every bit
     - +1
     - +1
     - +1
   * - lsb_mv at 45 kOhm
     - 0.564
     - 0.493
     - 0.624
   * - preamp_gain
     - 19.6
     - 26.8
     - 13.6
   * - decision_ns at 0.1 mV
     - 0.93
     - 1.42
     - 0.79
   * - comparator offset_mv (nominal)
     - 0.008
     - 0.008
     - 0.004
   * - kick_mv
     - 0.61
     - 0.26
     - 1.81
   * - idle_ua, busy_ua
     - 0.002, 3.01
     - 0.001, 2.93
     - 0.024, 3.06

A set bit raises the current into ifn at every corner, as the search's sign convention needs. lop and lon cross above 0.7 vdd on both edges. The comparator's offset sigma is estimated at 0.51, 0.48 and 0.57 mV at the IF common mode of tt, ss and ff, within the 0.6 mV budget but close at ff. The DAC's sigma at code 100000 is estimated at 0.03 mV at the output. The load's mismatch is estimated at 0.62% sigma, 1.3 mV at the output at tt and 1.8 mV at ss.

The logic design bench (``cal_sar``, behavioural comparator and DAC, Verilator logic, kit buffers as transistors) gave at tt, ss and ff: done 41.86 us after en without a tie, 11.86 us with a tie on the first bit, done held low until 42.1 us after an LO that starts 10 us late, and done falling 4.6 us after the LO stops, with the search run again once it returns. With the reshaped calibration, the same bench at ss (``signoff sim signoff/gopmix.toml cal_sar --corner ss``, run by hand; CI does not run it, since no row reads it) gave done 30.24 us after en for the positive offset and 29.86 us for the negative one, 9.61 us with a tie on the first bit, 37.74 us with the LO 10 us late, the code back at 100000 and busy high while an LO lost during bit 5's votes was away and done 28.06 us after its return, and done and the code held through an LO lost after done.

After done only the clock gate's clock pin sees the free clock; the LO watchdog runs on the gated clock. The first circuit kept the watchdog's eight flip-flops on the free clock, estimated from the kit's typical Liberty at about 1.4 uA and reported by the stock flow at 3.99 uA. The co-simulated logic draws nothing, so the supply figure of the mixer bench does not include it, and the logic's current after done comes from the flow bench.

Block benches at the core's operating point
-------------------------------------------

The trim DAC, LO buffer, comparator and kick benches take the IF common mode, the load and the quad's levels from a reference core in their own deck (``benches/core_reference.spice``): bias, gilbert_core and gilbert_load with the 2 pF next-stage loads and the sensor muted at 0.65 V through 10 kOhm, with the LO held (which steers the quad and keeps the common mode) or, in the LO buffer bench, driven by the buffer under test. The trim DAC and comparator benches add the DAC at code 100000, whose 0.40 uA lifts the common mode by 7 to 10 mV. The instance follows the device under test in each deck, so the device keeps its mismatch draws (the DAC's currents at tt seed 1 agree to seven digits with and without it), and the reference's own draws spread the common mode by 7 to 12 mV sigma over seeds. The DAC's step in mV now takes the load resistance from the reference's drop and current, where the old bench used 45 kOhm at every corner, so lsb_mv reads 0.602, 0.764 and 0.441 mV at tt, ss and ff (0.564, 0.492 and 0.623 mV before). The comparator bench's source impedance stays 45 kOhm and 2 pF per input.

At the sign-off corners the reference gives 1.0018, 0.8041 and 1.1857 V with the DAC (1.00, 0.79 and 1.19 V before) and agrees with the supply bench's running-LO common mode within 0.1 mV, and its load resistance agrees with the load bench within 0.1%. The reference costs about 0.75 ms of one thread per time point. The DAC bench takes 10 to 14 s in place of 5 to 6 s, the LO buffer bench 67 to 77 s in place of 25 s, and the comparator bench about 5.5 min in place of about 3.3 min at tt. The comparator's first 20-seed figures of the resized cell were made with the common mode set from the supply (1.0, 0.79 and 1.19 V), before the comparator benches took the reference, which moves it by 2 to 14 mV at the sign-off corners; the comparator and kick benches over 20 seeds were then run again at the reference's common mode, with the results in the section on the comparator's wire loads (0.46, 0.45 and 0.57 mV sigma).

Block Monte Carlo
-----------------

``make blocks-mc`` runs the trim DAC, LO buffer and comparator benches over 20 seeds at tt, ss and ff on the schematic. The DAC and LO buffer figures below come from ``make blocks-mc BLOCK_BENCHES="trim_dac lo_buffer"`` with the resized LO buffer.

.. list-table:: trim_dac, 20 seeds, step per bit in nA as mean / sigma
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bit0
     - 6.24 / 0.09
     - 5.44 / 0.10
     - 6.90 / 0.08
   * - bit1
     - 12.54 / 0.12
     - 10.94 / 0.13
     - 13.89 / 0.10
   * - bit2
     - 25.02 / 0.19
     - 21.81 / 0.20
     - 27.75 / 0.16
   * - bit3
     - 50.15 / 0.26
     - 43.74 / 0.27
     - 55.55 / 0.23
   * - bit4
     - 100.2 / 0.80
     - 87.37 / 0.84
     - 110.8 / 0.70
   * - bit5
     - 200.4 / 1.35
     - 174.8 / 1.41
     - 220.6 / 1.19
   * - sign of every bit
     - +1 on every seed
     - +1 on every seed
     - +1 on every seed
   * - trim range, smaller side (mV)
     - 18.51 to 18.87
     - 23.42 to 23.98
     - 13.49 to 13.70

The smallest range (13.5 mV at ff) is 2.7 times the largest offset before calibration in the 60 mixer runs (5.01 mV).

.. list-table:: lo_buffer, 20 seeds, quad-sized loads and 15 fF of wire per output
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rising crossing / vdd
     - 0.746 to 0.783
     - 0.728 to 0.776
     - 0.772 to 0.803
   * - falling crossing / vdd
     - 0.723 to 0.757
     - 0.708 to 0.748
     - 0.758 to 0.789
   * - skew, mean / worst (ns)
     - 0.120 / 0.182
     - 0.088 / 0.150
     - 0.062 / 0.120
   * - supply (uA)
     - 0.097 to 0.099
     - 0.080 to 0.082
     - 0.139 to 0.151

.. list-table:: comparator and comparator_kick, 20 seeds, comparator without memory
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - IF common mode of the bench (V)
     - 1.0
     - 0.79
     - 1.19
   * - offset, mean / sigma (mV)
     - -0.369 / 0.754
     - -0.330 / 0.703
     - -0.482 / 1.150
   * - offset, worst magnitude (mV, seed)
     - 1.523 (13)
     - 1.343 (3)
     - 2.365 (13)
   * - decision time at 0.1 mV, mean / worst (ns)
     - 1.248 / 1.284
     - 1.876 / 1.940
     - 1.063 / 1.091
   * - decision right at +-0.1 mV about its offset
     - 20 of 20
     - 20 of 20
     - 20 of 20
   * - kick_memory_mv, mean / worst
     - 0.00083 / 0.00137
     - 0.000025 / 0.00010
     - 0.00136 / 0.00164
   * - busy current, mean (uA)
     - 3.01
     - 2.92
     - 3.07
   * - idle current, worst (uA)
     - 0.0025
     - 0.0006
     - 0.036

The kick bench drives the comparator through the gilbert_load cell and 2 pF per side, strobes eight decisions at about +2.9 mV or -2.9 mV, sets the input to zero, and reads the preamplifier output 2 ns before the next strobe, divided by the measured gain. The same runs with the strobe held low are subtracted, at two drive levels extrapolated to zero drive, because the strobe also changes the preamplifier's gain. The deck's own ``.options reltol=1e-6 vntol=1e-7`` follow the configuration's and are in effect in every log.

.. list-table:: load_ac and rhigh_noise, 20 seeds (``make blocks-mc BLOCK_BENCHES="load_ac rhigh_noise"``), least to greatest / sigma
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - load resistance, ifp side (kOhm)
     - 48.21 to 49.01 / 0.231
     - 70.02 to 71.19 / 0.336
     - 31.66 to 32.19 / 0.151
   * - load DC drop (V)
     - 0.2126 to 0.2153
     - 0.3088 to 0.3127
     - 0.1396 to 0.1414
   * - IF pole (kHz)
     - 372.1 to 376.8
     - 238.0 to 241.0
     - 613.7 to 621.3
   * - loss at 100 kHz (dB)
     - 0.294 to 0.301
     - 0.687 to 0.703
     - 0.111 to 0.113
   * - rhigh noise against 4kTR (ratio)
     - 0.984 to 1.008
     - 0.984 to 1.008
     - 0.984 to 1.008

A load sigma of 0.48% at tt, with the two loads drawn independently, puts about 1.4 mV sigma on the 0.21 V drop difference, inside the 1.5 mV of the offset budget. The pole and the 100 kHz loss hold over every seed, with the least pole at ss at 238 kHz (at least 230 kHz planned). The rhigh noise follows 4kTR within 1.6% on every seed, so mismatch does not silence the resistors in .noise.

Comparator offset by device group
---------------------------------

``make comparator-groups`` runs ``benches/comparator_groups.py`` (configuration ``groups/comparator_groups.toml``, outside signoff/ and so outside CI). It writes one deck per variant into the run folder, the comparator bench ended after its offset search (``offset_only``), with the kit's mm_ok switch on one group of the comparator's devices and every other device followed by a shorted copy with the complementary switch, as the ripple bench does for the mixer (``measure/mismatch_groups.py``, shared by both). ``python3 -m measure.group_table FOLDER`` prints each group's mean and sigma. The all-on variant reproduces the comparator bench seed for seed (-0.369 / 0.754, -0.330 / 0.703 and -0.482 / 1.150 mV mean / sigma at tt, ss and ff), and the groups' offsets add up to the all-on offset within 0.03 mV in every seed, so the groups are independent and linear. The root of the sum of the groups' variances is 0.79, 0.70 and 1.22 mV against the all-on 0.75, 0.70 and 1.15 mV: with 20 seeds the groups' sample covariances are not zero. The bench's reference diode and buffers keep their draws in every variant; the midpoint resistors and the tail and enable devices move the offset by less than 1 uV.

Before (first cell), sigma / mean in mV over seeds 1 to 20:

=============  ==============  ==============  ==============
group          tt              ss              ff
=============  ==============  ==============  ==============
all on         0.754 / -0.369  0.703 / -0.330  1.150 / -0.482
input pair     0.598 / -0.245  0.599 / -0.243  0.597 / -0.248
PMOS loads     0.289 / -0.050  0.294 / -0.052  0.290 / -0.050
latch inputs   0.311 / -0.017  0.203 / -0.018  0.616 / -0.012
rest of latch  0.288 / -0.036  0.099 / -0.012  0.794 / -0.108
rest           0.048 / -0.019  0.012 / -0.004  0.160 / -0.063
=============  ==============  ==============  ==============

(ss seed 6's all-on probe stopped with timestep too small under 1 ns steps; its rerun with 0.2 ns steps gave 1.047 mV, the sum of its groups 1.045 mV.) The input pair is 0.60 mV at every corner, against 0.38 mV in the sizing script, which took the kit's per-device sigma (3.9 mV um) for the pair's difference and left out sqrt(2). At ff the latch takes over: the preamplifier's gain is 13.5 and its outputs sit at 1.10 V, so the StrongARM inputs run at a large overdrive with little integration gain. Split further on four ff seeds, the rest of the latch was almost all the cross-coupled NMOS pair (-1.17, +1.00, -1.54 and -1.19 mV of -1.56, +1.42, -1.46 and -1.20 mV), then the PMOS pair (-0.29, +0.19, -0.06, -0.19 mV); the precharge devices and the tail switch moved it by less than 0.2 mV. The sizing script divided the cross-coupled pair's mismatch by 3; it reaches the latch input about 1.2 times larger.

Comparator after its resizing
-----------------------------

These runs compare the resized comparator (see the entry on its offset under the design failures) with the first cell.

The preamplifier's own output pole, from an AC run of the cell with its inputs at the IF common mode and the strobe low, is 79, 86 and 67 ns at tt, ss and ff (57, 65 and 46 ns before, 68, 77 and 55 ns with the wire loads alone). The bench's step from +0.1 to -0.1 mV through 45 kOhm and 2 pF per input reaches 63% after 0.28, 0.29 and 0.28 us (0.20 us at ss before, 0.21 us with the wire loads alone): 45 kOhm times the extra 1.2 pF of the input pair is most of the increase. In the mixer the IF nodes carry about 9 pF each through 48 kOhm, so the IF pole moves about 12% lower. The kick memory stays below 0.002 mV.

The preamplifier's common-mode loop, estimated by hand from the AC run's operating point, broken at the load gates: T(s) = gm_l / ((g_o + s C_o)(1 + s R C_g) + s C_g), with gm_l and g_o a load's gm and gds, C_o one output's capacitance (the AC pole times the output resistance), C_g one load's gate capacitance and half the cm wire, and R one midpoint resistor (from the output resistance less the pair's and load's gds). Before: gm_l 41.7 uS, g_o 76 nS, C_o 84 fF, C_g 557 fF, R 1.85 MOhm at tt, DC loop gain 545, unity gain at 3.4 MHz and 21 degrees of phase margin (17 at ss, 28 at ff). With the wire loads alone 20, 16 and 26 degrees. After: gm_l 82.6 uS, g_o 151 nS, C_o 159 fF, C_g 1117 fF, DC loop gain 548, unity gain at 2.5 MHz and 17 degrees (15 at ss, 22 at ff, 23 at the fast, hot, 1.08 V crossing). The estimate leaves out the resistors' distributed capacitance and the loads' gate-drain overlap, and on it the loop would be below the 45 degrees of comparator_stability before and after. The loop bench (see the section on the comparator's common-mode loop) measures 67 to 79 degrees on the same cells and confirms it with the closed loop's poles. The gate-drain overlap of the loads, a Miller capacitance around their gain of about 500, splits the two poles of this estimate, so the estimate is not used.

Comparator wire loads
---------------------

Every inner net of the comparator carries a capacitor to vss for its wire, 0.15 fF per um of Metal1 or Metal2 and at least 1 fF, with its length from a floorplan in the cell's comments (21 fF on each preamplifier output, 14 fF on cm, 9 fF on the source node, 1 to 4.5 fF on the latch and logic nodes). Capacitors draw no mismatch, so the seeds' draws are unchanged. On the first cell with its own floorplan (15, 10 and 6 fF on the outputs, cm and source), at nominal matching, the decision at 0.1 mV took 1.63, 2.47 and 1.35 ns at tt, ss and ff (1.24, 1.87 and 1.06 ns), the kick at the inputs fell to 0.34, 0.16 and 1.15 mV (0.44, 0.19 and 1.42 mV), the kick memory moved to 0.0008, 0.00006 and 0.0028 mV (0.0009, 0.00001 and 0.0012 mV), kick_if_mv to 0.0007, 0.00005 and 0.0004 mV (0.0004, 0.00002 and 0.0003 mV); the gain and the busy current stayed within 0.1%, and the idle current at tt went from 0.0025 to 0.0027 uA.

``make blocks-mc BLOCK_BENCHES="comparator comparator_kick" JOBS=4`` (comparator part), 20 seeds, before (first cell, the table of the block results) and after:

=============================================  =======================  ======================  ======================
figure                                         tt                       ss                      ff
=============================================  =======================  ======================  ======================
offset mean / sigma (mV), before               -0.369 / 0.754           -0.330 / 0.703          -0.482 / 1.150
offset mean / sigma (mV), after                -0.218 / 0.461           -0.199 / 0.450          -0.293 / 0.585
offset worst (mV, seed), before / after        1.523 (13) / 0.962 (18)  1.343 (3) / 0.967 (18)  2.365 (13) / 1.114 (3)
decision at 0.1 mV, mean / worst (ns), before  1.248 / 1.284            1.876 / 1.940           1.063 / 1.091
decision at 0.1 mV, mean / worst (ns), after   3.207 / 3.292            4.370 / 4.503           3.559 / 3.617
decision right at +-0.1 mV, after              20 of 20                 20 of 20                20 of 20
kick_mv mean / worst, after                    0.747 / 0.793            0.313 / 0.319           2.613 / 2.743
preamp gain, mean, after                       24.9                     32.4                    18.1
step to 63% through 45 kOhm, mean (us), after  0.284                    0.290                   0.275
busy current, mean (uA), before / after        3.01 / 5.94              2.92 / 5.78             3.07 / 6.04
idle current, worst (uA), before / after       0.0025 / 0.0032          0.0006 / 0.0098         0.036 / 0.036
=============================================  =======================  ======================  ======================

A first kick bench over seeds, with the common mode set from the supply, ran at ff only: over seeds 1 to 19 (seed 20 was stopped by hand) kick_memory_mv is 0.00168 mean and 0.00199 mV worst, and kick_if_mv 0.0071 mean and 0.0075 mV worst. At nominal matching, with the benches at the reference core's common mode (``signoff sim signoff/gopmix.toml comparator_kick --corner tt,ss,ff``), kick_memory_mv is 0.00095, 0.00077 and 0.00109 mV and kick_if_mv 0.0048, 0.0010 and 0.0068 mV at tt, ss and ff, against 0.0009, 0.00001 and 0.0012 mV and 0.0004, 0.00002 and 0.0003 mV on the first cell.

The table above was made with the bench's common mode set from the supply. With the comparator and kick benches at the reference core's common mode, code 100000 (see the section on the block benches at the core's operating point), ``signoff sim signoff/gopmix.toml comparator comparator_kick --corner tt,ss,ff --samples 20 -j 8`` (the same runs as ``make blocks-mc BLOCK_BENCHES="comparator comparator_kick"``, schematic, 48.5 min on 8 cores) gave on the resized cell with its wire loads:

=============================================  =======================  ======================  ======================
figure                                         tt                       ss                      ff
=============================================  =======================  ======================  ======================
IF common mode, mean (least to greatest, V)    0.998 (0.988 to 1.007)   0.797 (0.782 to 0.814)  1.183 (1.178 to 1.189)
offset mean / sigma (mV)                       -0.218 / 0.461           -0.199 / 0.450          -0.287 / 0.571
offset worst (mV, seed)                        0.962 (18)               0.967 (18)              1.103 (3)
decision at 0.1 mV, mean / worst (ns)          3.205 / 3.298            4.372 / 4.506           3.541 / 3.612
decision right at +-0.1 mV                     20 of 20                 20 of 20                20 of 20
kick_mv mean / worst                           0.725 / 0.838            0.315 / 0.323           2.415 / 2.626
preamp gain, mean                              24.96                    32.20                   18.34
step to 63% through 45 kOhm, mean (us)         0.284                    0.290                   0.275
busy current, mean (uA)                        5.94                     5.79                    6.03
idle current, worst (uA)                       0.0032                   0.0098                  0.036
kick_memory_mv, mean / worst (seed)            0.00119 / 0.00305 (19)   0.00084 / 0.00126 (19)  0.00094 / 0.00214 (19)
kick_if_mv, mean / worst                       0.0047 / 0.0075          0.0009 / 0.0014         0.0071 / 0.0076
=============================================  =======================  ======================  ======================

The offset that the calibration sees from the comparator is 0.46, 0.45 and 0.57 mV sigma at tt, ss and ff, inside the 0.6 mV budget at every corner, and the move to the core's common mode (2 to 14 mV from the supply-set one at the sign-off corners, 4.7, 8.0 and 2.7 mV sigma over seeds at tt, ss and ff from the reference core's own draws) took 0.014 mV off the ff sigma. The kick memory's worst seed, 0.0030 mV at tt, is a tenth of comparator_memory's 0.03 mV; the kick bench over seeds now ran at all three corners, and the ff figures agree with the earlier 19-seed run at ff (0.0020 mV worst).

The group bench on the resized cell at ff, seeds 1 to 8 (``make comparator-groups GROUP_CORNERS=ff SEEDS=8``), against the same seeds before, sigma in mV: all on 0.562 (1.026), input pair 0.437 (0.757), PMOS loads 0.210 (0.247), StrongARM inputs 0.274 (0.519), rest of the latch 0.322 (0.537), rest 0.028 (0.086); the groups add up to the all-on offset within 0.004 mV in every seed.

The group bench on the resized cell at the reference core's common mode (``make comparator-groups``, seeds 1 to 20 at tt and ff; at ss the run was stopped after seeds 1 to 15 to free the machine, and the other five seeds were not run), sigma / mean in mV:

=============  ==============  ==============  ==============
group          tt (20 seeds)   ss (15 seeds)   ff (20 seeds)
=============  ==============  ==============  ==============
all on         0.461 / -0.218  0.435 / -0.140  0.570 / -0.288
input pair     0.345 / -0.142  0.367 / -0.144  0.345 / -0.143
PMOS loads     0.233 / -0.039  0.185 / -0.013  0.235 / -0.038
latch inputs   0.169 / -0.010  0.108 / +0.021  0.320 / -0.008
rest of latch  0.096 / -0.021  0.025 / -0.003  0.333 / -0.080
rest           0.013 / -0.005  0.001 / +0.001  0.047 / -0.018
=============  ==============  ==============  ==============

The all-on variant reproduces the comparator bench's 20 seeds at tt and ff (0.461 and 0.570 mV against 0.461 and 0.571 mV), and the groups add up to the all-on offset within 0.005 mV in every seed; the midpoint resistors and the tail move it by less than 1 uV. The input pair is now 0.35 mV at every corner, as the sizing expected, and the StrongARM (its inputs and the rest of the latch together, about 0.46 mV) is the largest share at ff, where the preamplifier's gain is lowest (18). A further cut at ff would come from the latch behind more preamplifier gain, not from the pair.

The sigma is below the 0.6 mV budget at every corner, but only just at ff, short of the 0.5 mV aimed at. Resizing alone runs into the input capacitance there: the pair's share is 5.5 mV um / sqrt(W L) and its gate takes about 5.6 fF per um2, so every halving of that share quadruples the 1.76 pF per input that the IF nodes and the bench's 45 kOhm source already see; and the latch's share at ff falls only with the gain, which the pair's small vds at ff (37 mV above vdsat) and the output time constant bound, or with larger StrongARM inputs, which kick harder.

Comparator common-mode loop
---------------------------

The preamplifier's PMOS loads take their gates from the midpoint of the two rhigh resistors across their drains, so for the common mode the loads, the input pair's output resistance and the resistors form a feedback loop. ``benches/comparator_loop.py`` opens it at the load gates. It takes the comparator from the run's netlist, moves the gates of xl1 and xl2 onto a port of their own, makes the midpoint a port, and writes the copy beside the run, so the bench follows the cell with no size typed in. ``benches/comparator_loop.sp`` then runs the comparator as between strobes (busy high, strobe low, the latch precharged and loading the preamplifier outputs, the inputs at the IF common mode through 45 kOhm and 2 pF), with a voltage and a current injection at the break in two AC runs, combined as T = (Tv Ti - 1) / (Tv + Ti + 2). Both sides of the break keep their loading, which a plain voltage injection at the large gate capacitance would not. The combination was checked on a small circuit whose loop gain is known exactly. A third AC run closes the loop and injects a common-mode current through the tail's gate, and a rational fit of that response gives the closed loop's lowest complex pole pair, whose Q must agree with the phase margin.

.. list-table:: comparator_loop, schematic, nominal matching, resized comparator with its wire loads
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - phase_margin_deg
     - 74.0
     - 79.2
     - 68.4
   * - unity_gain_mhz
     - 1.11
     - 0.84
     - 1.44
   * - loop_gain_db at 1 Hz
     - 53.5
     - 55.0
     - 48.9
   * - margin from the closed loop's poles (deg)
     - 73.8
     - 75.9
     - 68.2
   * - closed-loop peaking (at MHz)
     - 1.048 (1.06)
     - 1.034 (0.89)
     - 1.048 (1.19)

On the first comparator the bench gave 66.8, 72.6 and 61.9 degrees at tt, ss and ff (unity gain at 1.89, 1.51 and 2.31 MHz), and 61.80 to 62.05 degrees over 20 seeds at ff (``signoff sim signoff/gopmix.toml comparator_loop --corner ff --samples 20``), so mismatch moves the margin by a fraction of a degree. The resized comparator's larger loads and pair current lower the crossover and add margin. Each corner takes about 2 s.

The margin and the closed-loop poles agree within 0.3 degrees at every corner. The hand estimate of the plan was corrected in two ways. The 1.11 peak near 2 MHz is there (1.111 at 2.0 MHz at tt, for a common-mode current into the drains), but it comes from a zero near 2.7 MHz in that injection path, while the poles have a Q of 0.68, so the margin is 67 degrees and not about 53. The resistors set the crossover, and the second pole sits at the preamplifier outputs (about 4.4 MHz at tt), so ss, with the largest resistors, has the most margin and ff the least.

The planted fault ``faults/comparator_load_length.patch`` makes the PMOS loads ten times too long (20 um), a slip that a designer chasing the loads' offset could make. On the resized cell it gives 43.0, 56.3 and 38.2 degrees at tt, ss and ff, so the fault run fails comparator_stability. On the resized cell, an input pair ten times too wide gives 46.3, 69.9 and 47.4 degrees, midpoint resistors ten times too long 84.6, 86.7 and 81.5 degrees, rhigh 5 um wide 51.9, 49.7 and 56.7 degrees, and StrongARM inputs ten times too wide 71.2, 77.0 and 65.2 degrees, none under 45. On the first cell, the input pair ten times too wide gave 41.9 degrees at tt, and these slips did not cross 45 degrees: the midpoint resistors ten times too long (73.1, 79.1 and 66.2 degrees at tt, ss and ff) or ten times too short (65.0, 62.6 and 69.0 degrees), rhigh 5 um wide (60.3 degrees at ff), loads 20 um long (51.9 at tt, 48.1 at ff, where the resized cell's loads carry twice the current), loads 800 um wide (68.0 at ff), latch inputs 20 um wide (58.4 at ff) and a pair 80 um long (66.1 at ff). Added capacitance at the preamplifier outputs is the real hazard. On the first cell 200 fF per side gave 43.4 degrees at ff, so a kick or memory fix by output capacitance must be checked against this row. 20 fF across each resistor brought that case back to 55 degrees.

Wire loads
----------

Every internal net of the blocks that are not drawn, and every wire between blocks, carries a capacitor to vss for its estimated wire, 0.15 fF per um of Metal1 or Metal2 and at least 1 fF. Each value has its length beside it in the cell. The comparator's are given in the record of the comparator's wire loads above. The others come from these floorplans: the LO buffer centred on the core's top edge, so that lop and lon run as mirror images to the core's pins on its two sides (x = -41 and +41 um), the trim DAC with bit 5 in an upper row of 32 columns and bits 4 to 0 in a lower row at a 2 um pitch with the steering pairs and IF buses in the channel between, and the load's strips ordered p n n p p n n p at a 3 um pitch.

.. list-table:: estimated wire loads outside the comparator
   :header-rows: 1

   * - Cell
     - Net
     - Length
     - Load
   * - gopmix
     - lop, lon, LO buffer to the core's pins
     - 70 um each
     - 10.5 fF each
   * - lo_buffer
     - a; b1, b2; c1, c2
     - 6; 7; 2 um
     - 1; 1.05; 1 fF
   * - bias
     - ibias, vtail, vbp inside the cell
     - 15, 12, 10 um
     - 2.25, 1.8, 1.5 fF
   * - gilbert_load
     - segment joints
     - 4 or 10 um
     - 1 or 1.5 fF
   * - trim_dac
     - ifp and ifn buses; vbp spine
     - 70; 80 um
     - 10.5; 12 fF
   * - trim_dac
     - t0 to t5
     - 6, 9, 14, 23, 43, 37 um
     - 1, 1.35, 2.1, 3.45, 6.45, 5.55 fF
   * - trim_dac_bit of weight w
     - n1 to n7 (strap of 2w um); c (2w + 2 um); tb
     - 2 to 66 um
     - max(1, 0.3 w) fF; max(1, 0.3 w + 0.3) fF; 1 fF

Each series node of a DAC unit is one strap across its bit's columns, because LVS of a drawn DAC needs the shared nodes that m gives the schematic. The gilbert_core is drawn, so its own wiring, 8.7 fF of it on lop, is in its extraction. The lo_buffer bench now loads each output with the 10.5 fF that the top level carries and then with the reference core's own lop and lon, about 26 fF per output against the 22 fF that the buffer was sized for.

With the new loads and the old benches, the mixer at tt (``signoff sim signoff/gopmix.toml mixer --corner tt``, extracted core, the first comparator) gave 14.698 dB against 14.699 dB, an LO rejection of 88.40 against 88.02 dB, done at 41.877 us both, 18.356 against 18.330 uA, 0.438 mV before and 0.127 mV after calibration, against 0.438 and 0.126 mV. The ss and ff runs completed too, within 0.01 dB of gain and 0.03 uA of supply of the last sign-off run. The LO buffer's supply rose from 0.093, 0.075 and 0.138 uA to 0.117, 0.099 and 0.166 uA at tt, ss and ff, from the 10.5 fF on each output. The load bench's pole moved by less than 0.1 kHz, and the DAC's steps and the LO buffer's crossings and skew by less than 0.1% and 1 ps. No mixer run stopped.

Layout of the Gilbert core
--------------------------

``make layout`` runs ``layout/gilbert_core.py``, which makes each kit device (nmos, pmos and rhigh of SG13_dev) as a PCell in its own KLayout run and places and wires them with gdstk into ``build/gds/gilbert_core.gds``. The GDS is not committed. ``doc/figures/gilbert_core_layout.png`` shows it.

.. list-table:: rows from the bottom up
   :header-rows: 1

   * - Row
     - Devices
     - Arrangement
   * - tail
     - xtail
     - one strip of 15 fingers of 4 um by 4 um, centred under the pair
   * - degeneration
     - xrdegp, xrdegn
     - two rhigh resistors side by side with a dummy resistor at each end
   * - input pair
     - xinp, xinn
     - 20 fingers of 10 um by 1 um in the order ABBA ABBA ABBA ABBA ABBA, with a dummy finger at each end
   * - quad
     - xquadpp, xquadpn, xquadnp, xquadnn
     - A B C D D C B A with a dummy at each end, each device two 0.6 um fingers that LVS merges into 1.2 um
   * - bleed
     - xbleedp, xbleedn
     - 8 fingers of 8 um by 4 um in the order ABBA ABBA, in one n-well with an n-tap ring

Every dummy has its gate, source and drain on its bulk rail, so LVS drops it. The degeneration resistors are not interleaved, because splitting each into two series segments adds two contact heads per side and moves the 281 Ohm value. A p-tap ring surrounds the NMOS rows and a tap strip runs between each pair of rows, so the tail strip is tied along its whole length and no N+ area lies more than 10 um from a tie. Each row's nets run on horizontal Metal2 buses, and vertical Metal3 trunks join the rows with the p side and the n side as mirror images. The LO buses lie below the quad and the IF buses above it, so LO and IF wires do not cross. Every port is labelled on Metal2 at the cell edge, and vss on the Metal1 ring. The estimated LO wire loads were removed from ``cells/gopmix.spice``, because the extracted core now holds that wiring. The other estimated loads stand for wiring between blocks that are not drawn.

.. list-table:: drawn core, ``signoff run signoff/gilbert_core.toml`` (SIGNOFF PASS)
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 4196 um2 (82.6 um by 50.8 um)
   * - wiring capacitance, extracted
     - 246 fF
   * - core gain tt / ss / ff, extracted
     - 14.72 / 18.63 / 10.55 dB
   * - core gain tt / ss / ff, schematic
     - 14.73 / 18.66 / 10.55 dB
   * - core LO rejection tt / ss / ff, extracted
     - 81.6 / 85.7 / 77.4 dB
   * - LO to IF coupling, extracted
     - 0.06 to 0.14 fF per pair of nets

The LO rejection falls from over 120 dB on the symmetric schematic to 77 to 86 dB with the unequal LO-to-IF coupling of the layout (ifp to lop 0.143 fF, ifp to lon 0.105 fF, ifn to lop 0.059 fF, ifn to lon 0.088 fF).

LU.b, the latch-up tie distance, is measured by ``layout/lu_b.py`` as well as by the kit's deck, because the deck flags an N+ polygon only when no part of it lies within 20 um of a p-tie. The script takes the N+ active outside the n-well, subtracts the p-ties grown by 20 um, and fails on anything left. It exits with 2 when the GDS is missing, unreadable, or has no single top cell or no active. ``tests/test_lu_b.py`` builds its shapes at test time: a 68 um strip tied only at its ends (flagged from 19 to 49 um), an area 22 um from any tie (flagged), and, passing, a strip tied along its length, an area whose farthest point is 18 um from a tie, and a PMOS area in an n-well. CI runs ``make lu_b`` on the drawn core.

Calibration with the comparator without memory
----------------------------------------------

The 60 mismatch runs of the mixer were made with the comparator without memory on the schematic core, before the LO buffer's wire loads were added (``signoff sim signoff/gopmix.toml mixer --corner C --samples 20`` at tt, ss and ff, gear integration, seeds 1 to 20). ff seed 2 stopped at an LO edge, so ff holds 19 seeds.

.. list-table:: offset at the output, magnitudes in mV, schematic
   :header-rows: 1

   * - Corner
     - Before, mean / worst
     - After, mean / worst (seed)
     - Ends further from zero
     - Expected from the comparator's offset
   * - tt
     - 1.42 / 3.47
     - 0.88 / 2.16 (15)
     - 5 of 20
     - 4.9
   * - ss
     - 2.07 / 5.01
     - 0.76 / 1.99 (20)
     - 4 of 20
     - 2.6
   * - ff
     - 0.89 / 2.17
     - 1.23 / 3.35 (12)
     - 11 of 19
     - 10.1

The expected count is the sum over the seeds of the chance that the comparator's offset (its mean and sigma at that corner from the comparator's 20 seeds) plus a uniform error of half an LSB exceeds the seed's offset before calibration. 20 seeds of 59 ended further from zero, against 17.6 expected from the comparator's offset alone, so no memory or dead band beyond that offset is left in the search. With the comparator of the first circuit the same seeds gave the same worst figures (2.16 mV at tt seed 15, 2.18 mV at ss seed 15, 3.35 mV at ff seed 12), and 20 of 60 ended further from zero: the remembered kick, at most 0.08 mV at ff, had not moved the final codes of those seeds.

Every seed that started above the residual budget of 3.2 mV ended inside it (ss seeds 12, 17, 18 and 19 from 3.85, 4.63, 4.51 and 5.01 mV to 0.54, 0.35, 1.22 and 0.70 mV, tt seeds 18 and 19 from 3.20 and 3.47 mV to 1.32 and 0.14 mV). One seed ends outside the budget: ff seed 12, from 1.59 mV to 3.35 mV, which also misses the 3 mV stretch row. Its IF waveform shows the trial offsets at -0.9, -7.8, -4.3, -2.6, -3.2 and -3.3 mV over the six bits and a final -3.35 mV with 4.9 mV of ripple, so the search converges on a point about 3 mV from zero. That is consistent with a comparator offset of 2.5 to 3 sigma at ff (1.15 mV sigma, -0.48 mV mean, worst of 20 comparator seeds 2.37 mV) plus the tie band of that seed's ripple. tt seed 15 converges on +1.4 to +2.2 mV from above, each trial step halving the distance, which is the comparator's offset seen through a correct search. The ff miss is therefore the comparator's offset, over its 0.6 mV budget at every corner, and not the search. Bringing the comparator to its budget needed the dominant device group found first, which the record of the comparator's offset by device group and its resizing did later.

The same set with the LO buffer's wire loads gave the same worst figures (2.16, 1.99 and 3.35 mV at tt, ss and ff) and the same count of seeds ending further from zero, with ff seed 17 lost to a stall at an LO edge (see the design failures).

The CI run of the extracted core, with the comparator without memory and the wire loads of the LO buffer, completed all 63 mixer runs (``bash .ci/run`` on a clean clone, ``signoff run signoff/gopmix.toml``). The extraction gives every finger its own mismatch draw, so its seeds are not the schematic's seeds.

.. list-table:: offset at the output, magnitudes in mV, extracted core
   :header-rows: 1

   * - Corner
     - Before, mean / worst
     - After, mean / worst (seed)
     - Ends further from zero
     - Expected from the comparator's offset
   * - tt
     - 1.53 / 3.60
     - 0.58 / 1.24 (12)
     - 3 of 20
     - 3.5
   * - ss
     - 2.23 / 5.14
     - 0.47 / 1.61 (12)
     - 1 of 20
     - 1.5
   * - ff
     - 0.96 / 2.29
     - 0.79 / 2.19 (13)
     - 7 of 20
     - 9.6

Every seed ends within the residual budget of 3.2 mV and the stretch row's 3 mV, every seed that starts above 3.2 mV ends inside it, and 11 of 60 end further from zero against 14.6 expected from the comparator's offset.

The worst of them, ff seed 13, moves the wrong way, from -0.72 mV to +2.21 mV. Its IF waveform (read from the CI run's ``mixer.dat``) shows 2.4 mV of ripple and trial offsets of -1.06, +5.70, +2.30, +0.57, +1.47 and +1.88 mV over the six bits. The search decided -1.06 and +0.57 mV as negative and +2.30 mV as positive, so it steered correctly onto a comparator threshold about 2 mV from zero, with no kick or memory left in the path. The cause is the comparator's offset, over its budget at ff (1.15 mV sigma), and it stays open with that item in the pending list until the comparator's dominant device group is found and resized.

Calibration with the resized comparator
---------------------------------------

The CI run of the repaired netlist (``bash .ci/run`` on a clean clone with an empty HOME and the lock beside it: resized comparator, wire loads on every undrawn block, the PMOS mirror as bench current, extracted core) completed all 63 mixer runs, and both configurations gave SIGNOFF PASS. The extracted core draws every finger on its own, so the seeds compare with the earlier CI run's seeds, whose draws of the core are the same, while the comparator's draws are new.

.. list-table:: offset at the output, magnitudes in mV, extracted core, 20 seeds a corner, first comparator (earlier CI run) against the resized one
   :header-rows: 1

   * - Corner, comparator
     - Before, mean / worst (seed)
     - After, mean / worst (seed)
     - Ends further from zero (seeds)
     - Expected from the comparator's offset
   * - tt, first
     - 1.53 / 3.60
     - 0.58 / 1.24 (12)
     - 3 of 20
     - 3.5
   * - tt, resized
     - 1.54 / 3.56 (2)
     - 0.36 / 1.26 (12)
     - 1 of 20 (14)
     - 1.5
   * - ss, first
     - 2.23 / 5.14
     - 0.47 / 1.61 (12)
     - 1 of 20
     - 1.5
   * - ss, resized
     - 2.24 / 5.06 (2)
     - 0.40 / 0.96 (15)
     - 0 of 20
     - 0.6
   * - ff, first
     - 0.96 / 2.29
     - 0.79 / 2.19 (13)
     - 7 of 20
     - 9.6
   * - ff, resized
     - 0.97 / 2.27 (2)
     - 0.43 / 0.93 (13)
     - 5 of 20 (4, 8, 11, 13, 14)
     - 4.7

The expected count is the sum over the seeds of the chance that the comparator's offset (the mean and sigma of its 20 seeds at that corner, at the reference core's common mode for the resized comparator) plus a uniform error of half an LSB exceeds the seed's offset before calibration. Over the 60 seeds the worst offset after calibration falls from 2.19 to 1.26 mV and the mean from 0.61 to 0.40 mV, and 6 seeds end further from zero against 11 before and 6.8 expected. The worst seed of the first comparator, ff seed 13, which went the wrong way from 0.72 to 2.21 mV, now goes from 0.755 to 0.926 mV. Of the six that end further from zero, ff seeds 8 and 11 end within 0.001 mV of where they started, and the others move by 0.17 to 0.39 mV, within one LSB (0.60 mV at tt, 0.44 mV at ff): the search steers onto a comparator threshold that lies a fraction of a sigma from zero. Every seed that starts above the residual budget of 3.2 mV (tt seed 2, ss seeds 2, 12, 15 and 19 at 3.56, 5.06, 3.52, 3.70 and 4.14 mV) ends at 0.96 mV or less.

The seeds that end further from zero at ff all end their search on a tie. In a second clean-clone CI run of the same netlist, whose 60 seed figures are identical to the first to the last digit, 14 of the 20 ff seeds and 4 of the 20 ss seeds ended early on exactly 8 votes of 16, and no tt seed did. Done rose 29.88 us after en at ff seeds 2, 10, 13, 15 and 19, 35.88 us at ff seeds 4, 6, 7, 12, 14, 17 and 20, and 11.88 us at ff seeds 8 and 18, which tied on their first bit and kept code 100000 (seed 8: 0.562 to 0.563 mV). ifp − ifn of ff seeds 4, 13 and 14 (read from their ``mixer.dat``) carries 2.5 to 4.5 mV peak to peak of LO-rate ripple, against a step of 0.44 mV at ff. The seeds settle at +0.95, +0.64 and −0.57 mV on average over the 5 us before the carrier. On a tie the search keeps the trial code, which sits on the comparator's threshold within the vote's tie band, so these residuals are the comparator's offset and the tie band, as the expected count says. That count holds: 5 of 20 at ff against 4.7 expected. Ties are therefore the rule at ff, not the exception, and the calibration ends sooner there. The calibration's timing and its end on a tie are the subject of the next revision of the search.

The worst seed after calibration, tt seed 12 (2.40 to 1.26 mV), carries about 8 mV peak to peak of LO-rate ripple through the search (read from its ``mixer.dat``), and a tie band of the vote that widens with the ripple (about +-1.1 to +-1.4 mV for the 10 mV read on this seed before) covers that residual: its floor is the ripple, not the comparator. ss seed 15 converges from -3.7 mV through an overshoot of the first trial to +0.96 mV with 2.4 mV of ripple, 1.3 LSB at ss, which is consistent with the comparator's offset and the last step together; the seed's comparator offset was not measured on its own. The nominal runs give 14.76 dB, 88.8 dB of LO rejection, done at 41.88 us and 18.55 uA at tt, 18.62 dB, 85.6 dB and 17.14 uA at ss, and 10.51 dB, 83.7 dB and 19.80 uA at ff: the gain moved by +0.06, +0.01 and +0.10 dB and the supply by +0.22, +0.13 and +0.31 uA against the first comparator's CI run, The supply bench, which keeps the ideal bench current, moved only in the LO buffer (0.092 to 0.118 uA at tt, its wire loads), so the rest of the supply's rise is likely the mirror's bench current; the mirror's output current was not measured.

Calibration with the reshaped sequence
--------------------------------------

The first CI run of the reshaped calibration (``bash .ci/run`` on a clean clone of 6f17f43: the wait's clocks and LO rises side by side, each bit's settling scaled to its trial step, votes that end at 9 agreeing decisions, the LO buffer still with its keeper) simulated the same netlist and the same mismatch draws as the run before, so its seeds compare one to one; tt seed 17 stopped at an LO edge (see the design failures) and left 59 seeds. The second run (9850c59, the keeper removed) completed all 63 runs and gave SIGNOFF PASS for both configurations. The kit draws each device's mismatch with agauss in the order of the instances, so the four devices fewer in the LO buffer, which comes before the trim DAC, the comparator and cal_sar's buffers, give those blocks a new draw in every seed; the core and the load come first and keep theirs, and the offsets before calibration moved by at most 0.20 mV.

.. list-table:: offset at the output, magnitudes in mV, extracted core, 20 seeds a corner (mixer bench of the CI runs)
   :header-rows: 1

   * - Corner, run
     - Before, mean / worst
     - After, mean / worst (seed)
     - Ends further from zero (seeds)
   * - tt, first sequence
     - 1.54 / 3.56
     - 0.36 / 1.26 (12)
     - 1 of 20 (14)
   * - tt, reshaped, same draws (19 seeds)
     - 1.55 / 3.56
     - 0.33 / 1.01 (13)
     - 1 of 19 (14)
   * - tt, reshaped, keeper removed, new draw
     - 1.55 / 3.67
     - 0.45 / 1.71 (20)
     - 3 of 20 (8, 14, 20)
   * - ss, first sequence
     - 2.24 / 5.06
     - 0.40 / 0.96 (15)
     - 0 of 20
   * - ss, reshaped, same draws
     - 2.24 / 5.06
     - 0.36 / 0.97 (12)
     - 0 of 20
   * - ss, reshaped, keeper removed, new draw
     - 2.24 / 5.22
     - 0.52 / 1.49 (20)
     - 1 of 20 (14)
   * - ff, first sequence
     - 0.97 / 2.27
     - 0.43 / 0.93 (13)
     - 5 of 20 (4, 8, 11, 13, 14)
   * - ff, reshaped, same draws
     - 0.97 / 2.27
     - 0.43 / 0.93 (13)
     - 5 of 20 (4, 8, 11, 13, 14)
   * - ff, reshaped, keeper removed, new draw
     - 0.97 / 2.35
     - 0.50 / 1.51 (20)
     - 4 of 20 (4, 8, 13, 20)

On the same draws the shorter settling and the shorter votes moved three seeds by more than 0.05 mV after calibration, each toward zero (ss seed 3 from 0.578 to 0.047 mV, ss seed 19 from 0.548 to 0.084 mV, tt seed 12 from 1.256 to 0.69 mV), and left every other seed within 0.05 mV of its old result. No seed left the residual budget of 3.2 mV or the stretch row's 3 mV in either run, and every seed that starts above 3.2 mV ends inside it. The new draw's worst seed is seed 20 at every corner (1.68 to 1.71 mV at tt, ending 0.04 mV further from zero than it started): its comparator and DAC draws are new, and its LO rejection of 42.8 dB at tt, the lowest of the seeds, gives it the largest ripple and so the widest tie band of the vote, beside its comparator's own offset, which the calibration nulls by design. The rise of the mean and the worst after calibration therefore comes with the new draw and not with the sequence: the run on the old draws shows the sequence alone. Enable to done ranged from 26.88 to 31.38 us at tt, 22.19 to 31.19 us at ss and 9.63 to 31.19 us at ff over the 21 runs of each corner, against the count's 34.75 us.

Calibration with the power-down
-------------------------------

The CI run of the netlist with the power-down (``bash .ci/run`` on a clean clone, empty HOME, the lock beside it) completed all 63 mixer runs. The bias cell's five new devices come first in gopmix, and the kit draws mismatch with agauss in instance order, so every seed of every block has a new draw and the seeds do not compare one to one with the run before.

.. list-table:: offset at the output, magnitudes in mV, and wake-up, extracted core, 20 seeds a corner (mixer bench of the CI run)
   :header-rows: 1

   * - Corner
     - Before, mean / worst (seed)
     - After, mean / worst (seed)
     - Ends further from zero (seeds)
     - Wake-up, nominal / worst seed (us)
   * - tt
     - 1.72 / 4.35 (13)
     - 0.53 / 1.20 (15)
     - 3 of 20 (4, 7, 15)
     - 3.14 / 3.52 (11)
   * - ss
     - 2.42 / 6.35 (13)
     - 0.43 / 1.31 (5)
     - 0 of 20
     - 3.36 / 4.32 (16)
   * - ff
     - 1.10 / 2.67 (13)
     - 0.83 / 1.58 (3)
     - 7 of 20 (1, 3, 4, 7, 10, 15, 17)
     - 3.02 / 3.06 (9 and 15)

Every seed ends within the residual budget of 3.2 mV and the stretch row's 3 mV, and every seed that starts above 3.2 mV ends inside it. Of the 60 seeds 10 end further from zero than they started, by up to 0.91 mV (ff seed 4, from 0.49 to 1.40 mV), against 8 by up to 0.58 mV on the draw before; the calibration sequence's analysis expects 9 to 14 from the comparator's own offset alone. The signed residuals after calibration spread with a standard deviation of 0.59, 0.55 and 0.92 mV at tt, ss and ff around means of +0.19, +0.12 and -0.01 mV. ff seeds 3 and 4, the worst, start at -1.11 and -0.49 mV: bit 5's vote clears the top bit, so the code's first trial takes the output to about -7.5 mV, and the search climbs back and stops at -1.58 and -1.40 mV, where the comparator's decisions balance. At ff the comparator's offset (0.57 mV sigma on its bench) and the vote's tie band under the largest LO-rate ripple of the three corners (LO rejection 30 to 39 dB for the wrong-way seeds) add up to that spread, which the plan leaves in the residual by design; halving it needs the comparator's offset taken out by swapping its inputs for half of each vote, or twice the strobes per vote. Neither is built.

The slowest wake-up, ss seed 16 (5.4 mV before calibration, 0.81 mV after), is set by its differential output (4.32 us, the common mode 3.43 us): while vtail is up and vbp is not, the tail's whole current crosses the loads through the pair's mismatch, and the output swings by about 4 mV before the bleed returns. Over the 60 seeds the wake-up takes 2.99 to 4.32 us, within the 5 us target, and the power-down current at tt 0.0079 to 0.0092 uA. At ff the analog blocks leak 0.456 to 0.483 uA in power-down at 85 C, reported only.

Enable to done ranged from 26.94 to 31.81 us at tt, 9.69 to 30.69 us at ss and 19.44 to 31.25 us at ff over the 21 runs of each corner. The two untrimmed windows differ by at most 0.076, 0.192 and 0.052 mV at tt, ss and ff, the largest on ss seed 13, the largest offset (6.35 mV). On that seed the output still settles from the held LO's operating point with a time constant of about 0.68 us before en (5.46 mV at 2.5 us, 6.35 mV at the end), so about 0.2 mV of that decay is left when the early window opens at 3.5 us, and en's rise moves the offset by about 1.1 mV for about 2.5 us (see the mixer run's timeline); the later window, untrimmed_mv, starts 6.5 us after the operating point, where under 0.01 mV of the decay is left.

Crossings
---------

``make crossings`` runs the mixer, noise and core benches at four points outside the sign-off corners, and the mixer at ss with the LO starting 10 us after en. Its configuration is ``crossings/crossings.toml``, which CI does not run. The figures below are from the schematic core at nominal matching, with the resized LO buffer.

.. list-table:: crossings, schematic
   :header-rows: 1

   * - Figure
     - ff 85 C 1.08 V bcs
     - ff 85 C 1.08 V wcs
     - ss -40 C 1.08 V bcs
     - ss 85 C 1.08 V wcs
   * - conv_gain_db
     - 9.93
     - 13.60
     - 15.12
     - 13.28
   * - lo_rejection_db
     - 132.8
     - 104.2
     - 137.7
     - 102.1
   * - untrimmed_mv / trimmed_mv
     - 0.172 / 0.172
     - 0.358 / 0.358
     - 0.193 / 0.193
     - 0.248 / 0.248
   * - cal_time_us
     - 41.88
     - 41.88
     - 41.88
     - 41.88
   * - supply_ua
     - 19.32
     - 19.31
     - 17.04
     - 18.15
   * - input_noise_nv
     - 26.51
     - 26.37
     - 20.09
     - 26.87
   * - pair_vds_min_v
     - 0.098
     - 0.094
     - 0.150
     - 0.090

.. list-table:: crossings, extracted core, netlist before the comparator was resized (``make crossings``)
   :header-rows: 1

   * - Figure
     - ff 85 C 1.08 V bcs
     - ff 85 C 1.08 V wcs
     - ss -40 C 1.08 V bcs
     - ss 85 C 1.08 V wcs
   * - conv_gain_db
     - 9.95
     - 13.59
     - 15.09
     - 13.21
   * - lo_rejection_db
     - 85.4
     - 90.9
     - 89.0
     - 95.0
   * - untrimmed_mv / trimmed_mv
     - 0.259 / 0.086
     - 0.496 / 0.217
     - 0.317 / 0.069
     - 0.387 / 0.109
   * - cal_time_us
     - 41.88
     - 41.88
     - 41.88
     - 41.88
   * - supply_ua
     - 19.32
     - 19.31
     - 17.03
     - 18.14
   * - input_noise_nv
     - 26.48
     - 26.34
     - 20.10
     - 26.91
   * - pair_vds_min_v (core bench)
     - 0.107
     - 0.103
     - 0.150
     - 0.091
   * - core conv_gain_db
     - 10.05
     - 13.52
     - 15.11
     - 13.23

.. list-table:: crossings, extracted core, with the resized comparator and the wire loads of every undrawn block (``make crossings``)
   :header-rows: 1

   * - Figure
     - ff 85 C 1.08 V bcs
     - ff 85 C 1.08 V wcs
     - ss -40 C 1.08 V bcs
     - ss 85 C 1.08 V wcs
   * - conv_gain_db
     - 9.94
     - 13.57
     - 15.08
     - 13.19
   * - lo_rejection_db
     - 86.3
     - 92.5
     - 89.9
     - 98.1
   * - untrimmed_mv / trimmed_mv
     - 0.258 / 0.086
     - 0.496 / 0.217
     - 0.317 / 0.069
     - 0.386 / 0.110
   * - cal_time_us
     - 41.88
     - 41.88
     - 41.88
     - 41.88
   * - supply_ua
     - 19.34
     - 19.34
     - 17.05
     - 18.16
   * - input_noise_nv
     - 26.48
     - 26.34
     - 20.10
     - 26.91
   * - pair_vds_min_v (core bench)
     - 0.107
     - 0.103
     - 0.150
     - 0.091

Every row holds at every crossing on the repaired netlist. The gain moved by at most 0.02 dB against the run on the netlist before.

Every bench of the second table, noise included, simulates the extracted core with the comparator without memory and the resized LO buffer, the netlist that is signed off. An earlier run of the same points with the first comparator gave the same gains within 0.01 dB and LO rejections within 1.1 dB. On the final netlist the late LO at ss gave 18.62 dB, 0.52 mV before and 0.11 mV after calibration, and done 52.19 us after en. On the repaired netlist (resized comparator, wire loads on every undrawn block) the late LO at ss (``signoff sim crossings/crossings.toml mixer_late_lo --corner ss``, extracted core, 6.1 min of one thread) gave 18.622 dB, 85.8 dB of LO rejection, 0.525 mV before and 0.116 mV after calibration, 17.14 uA, and done 52.19 us after en.

With the LO starting 10 us after en at ss, done waits for the LO and rises 52.19 us after en. The offset after calibration is 0.318 mV at nominal matching and 0.19, 0.37 and 0.14 mV for seeds 1 to 3 (0.46, 1.68 and 0.65 mV before). The enable-to-done time is listed under the design failures. With the reshaped calibration (the wait's clocks and LO rises side by side, each bit's settling scaled to its step, votes that end at 9 agreeing decisions), the same run (``signoff sim crossings/crossings.toml mixer_late_lo --corner ss``, extracted core, 5.6 min of one thread beside three other runs) gave 18.622 dB, 85.7 dB of LO rejection, 0.514 mV before and 0.116 mV after calibration, 17.14 uA, and done 34.75 us after en, 24.75 us after the LO starts. With the LO buffer's keeper pair removed as well (the netlist signed off), the same run gave 18.622 dB, 85.2 dB, 0.513 mV before and 0.117 mV after calibration, 17.13 uA and again done 34.75 us after en. With the power-down in the cells and the deck (the timeline placed from done, en at 3 us and the LO at 13 us), the same run gave 18.62 dB, 96.3 dB, 0.117 mV after calibration, 17.13 uA, done 34.63 us after en, 0.095 nA in power-down and a wake-up of 3.36 us. Its untrimmed windows, counted from en, now fall before the LO starts and read the held state (0.320 mV).

The block benches ran at the same four crossings on the schematic, at nominal matching, with the comparator without memory (``make crossings``, the blocks step). Each block bench takes its IF common mode and load resistance from the supply, so at 1.08 V every crossing uses the ss values (0.79 V and 69.9 kOhm). The trim DAC's step in mV therefore reads high at the fast crossings, and its current steps are the figures to compare.

.. list-table:: block benches at the crossings, schematic
   :header-rows: 1

   * - Figure
     - ff 85 C 1.08 V bcs
     - ff 85 C 1.08 V wcs
     - ss -40 C 1.08 V bcs
     - ss 85 C 1.08 V wcs
   * - comparator decision right at +-0.1 mV
     - yes
     - yes
     - yes
     - yes
   * - comparator decision time at 0.1 mV (ns)
     - 1.40
     - 1.38
     - 1.89
     - 2.12
   * - preamplifier gain
     - 14.9
     - 18.8
     - 22.5
     - 18.3
   * - kick_memory_mv
     - 0.00020
     - 0.00005
     - 0.00006
     - 0.00006
   * - trim DAC LSB step (nA), every bit's sign
     - 7.44, +1
     - 7.44, +1
     - 5.47, +1
     - 5.42, +1
   * - LO buffer crossings, rising / falling (vdd)
     - 0.792 / 0.781
     - 0.792 / 0.781
     - 0.747 / 0.728
     - 0.789 / 0.774
   * - LO buffer skew (ns)
     - 0.081
     - 0.081
     - 0.092
     - 0.101

On the repaired netlist the block benches take their operating point from the reference core at each crossing (``make crossings``, the blocks step, nominal matching). The trim DAC and LO buffer figures below come from ``signoff sim crossings/crossings.toml trim_dac lo_buffer`` with the same benches. The comparator and kick figures come from one later run of both benches at all four crossings, ``signoff sim crossings/crossings.toml comparator comparator_kick --corner ff_hot_low_bcs,ff_hot_low_wcs,ss_cold_low_bcs,ss_hot_low_wcs -j 8`` (3.5 min on 8 cores); the three comparator figures of an earlier, stopped run agree with it to the digits shown.

.. list-table:: block benches at the crossings, reference core's operating point, repaired netlist
   :header-rows: 1

   * - Figure
     - ff 85 C 1.08 V bcs
     - ff 85 C 1.08 V wcs
     - ss -40 C 1.08 V bcs
     - ss 85 C 1.08 V wcs
   * - IF common mode with the DAC at 100000 (V), R_L (kOhm)
     - 0.939, 31.6
     - 0.846, 52.5
     - 0.914, 42.1
     - 0.855, 52.5
   * - comparator decision right at +-0.1 mV, decision time (ns)
     - yes, 4.14
     - yes, 3.95
     - yes, 4.54
     - yes, 5.33
   * - preamplifier gain, kick at the inputs (mV)
     - 17.5, 1.69
     - 23.4, 0.60
     - 24.2, 0.84
     - 22.7, 0.55
   * - kick_memory_mv, kick_if_mv
     - 0.00066, 0.0018
     - 0.00172, 0.0008
     - 0.00039, 0.0040
     - 0.00054, 0.0011
   * - comparator busy / idle current (uA)
     - 5.72 / 0.027
     - 5.63 / 0.027
     - 5.99 / 0.0007
     - 5.52 / 0.0002
   * - trim DAC LSB and MSB steps (nA), every bit's sign
     - 7.08, 225.1, +1
     - 7.42, 237.8, +1
     - 5.46, 174.7, +1
     - 5.41, 173.0, +1
   * - trim range, smaller side (mV)
     - 13.86
     - 24.17
     - 14.24
     - 17.59
   * - LO buffer crossings, rising / falling (vdd), skew (ns)
     - 0.789 / 0.783, 0.079
     - 0.793 / 0.787, 0.079
     - 0.765 / 0.758, 0.088
     - 0.800 / 0.794, 0.097

At the fast, hot, 1.08 V crossing with bcs passives the DAC's outputs have 0.141 V of headroom and its current falls by 5% against the bench at the ss operating point, which had printed a trim range of 32.27 mV there. The smallest trim range of any crossing, 13.86 mV, is still 2.7 times the largest offset before calibration in the CI run's 60 mismatch runs of the first comparator. The mid-code step (011111 to 100000) is 0.80 LSB there and 0.84 LSB at ff, with 0.14 and 0.13 V of headroom, and the DAC stays monotonic.

On the first comparator, with the supply-set common mode (the table before), the self-timed stop worked at the fast, hot, low-supply crossings: every decision at 0.1 mV was right, and the latch decided within 1.4 ns, the slowest in 2.12 ns at ss, 85 C and 1.08 V. On the resized comparator at the reference core's operating point every decision at 0.1 mV is right at all four crossings, the slowest in 5.33 ns at ss, 85 C and 1.08 V, still far inside the 93.75 ns strobe-high half period, and the kick memory is at most 0.0017 mV, a seventeenth of comparator_memory's 0.03 mV.

The input pair's least drain-source voltage is 0.090 V at ss, 85 C and 1.08 V with wcs passives, 0.094 V at ff, 85 C and 1.08 V with wcs, and 0.098 V at the same point with bcs, under the 0.12 V of 4 U_T at 85 C. The gain there is 9.93 dB or more, so no row is missed, but this is the core's least margin.

Ripple source
-------------

The LO-rate ripple at the IF outputs under mismatch comes from the input pair. The ripple bench (``signoff sim signoff/gopmix.toml ripple --corner tt --samples 20``, schematic, seeds 1 to 20) runs the mixer netlist up to its untrimmed window with the carrier muted and the code at 100000, and switches mismatch on for one group of devices at a time with the kit's ``mm_ok`` instance switch. The groups add as signed LO-rate square waves: seed 18 gives pair 10.0, quad 1.9, degeneration 1.1 and bleed 0.7 mV, about the 13.8 mV seen with every group on, and in seed 20 the pair and quad cancel to 0.18 mV. The input pair carries 94% of the variance.

.. list-table:: LO-rate ripple at tt, 20 seeds, ifp - ifn peak to peak
   :header-rows: 1

   * - Mismatch on
     - Mean (mV)
     - RMS (mV)
     - Worst (mV, seed)
     - Worst 1 MHz component (mV, seed)
   * - every group
     - 4.51
     - 5.56
     - 13.84 (18)
     - 5.84 (18)
   * - input pair
     - 4.25
     - 5.11
     - 10.01 (18)
     - 4.22 (18)
   * - quad
     - 1.01
     - 1.19
     - 2.21 (20)
     - 0.91 (20)
   * - bleed
     - 0.40
     - 0.51
     - 1.17 (8)
     - 0.49 (8)
   * - degeneration
     - 0.36
     - 0.47
     - 1.07 (18)
     - 0.45 (18)
   * - tail, loads, periphery
     - under 0.001
     - 
     - 0.003
     - under 0.001

An input pair of w=200u l=2u ng=20 (four times the area at the same W/L) was tried on a copy. It cut the ripple to 2.59 mV mean and 8.78 mV worst, and the worst 1 MHz component to 3.70 mV, but it took 9 to 17 mV from the pair's drain headroom, already the least of the crossings (0.090 V), and quadrupled the pair's area. The pair was therefore left at 100u/1u. The ripple sets the worst-seed LO rejection (tt seed 18, 25.3 dB in a mixer run) and the vote's tie band of about +-1.1 mV at tt.

Verilog-A model
---------------

``veriloga/gopmix.va`` holds two modules, which OpenVAF compiles into ``build/veriloga/gopmix.osdi`` (``make osdi``). gopmix_mixer sinks i_cm plus or minus half of the mixing current from each output, where the mixing current is s (i_ripple - i_pair) + i_offset. The pair's current is i_limit tanh(gm v_in / i_limit), the switching function is s = tanh(k (v(lop) - v(lon)) / vdd), the loads are r_load to vdd with c_if across the outputs, and each trim bit steers i_lsb times its weight into ifn or ifp. gopmix_comparator drives its decision towards vdd/2 (1 + tanh(gain (v(inp) - v(inn) - offset) / vdd)) through 10 kOhm and 10 fF.

The model bench (``benches/model.py``, ``make model CORNER=c``) fits every parameter afresh at the corner from one block deck. An AC run of core and load with lop held high gives the held gain and the IF pole, a DC sweep of the input over +-60 mV gives i_limit, a sweep of lop - lon at a 20 mV input gives k, and the operating point gives i_cm. An AC run of the load alone gives r_load, and one operating point per trim bit gives i_lsb and the DAC's sign. Then gm is the held gain divided by r_load tanh(k), and c_if is (1 / (2 pi r_load f_pole) - 2 pF) / 2. The transistors (bias, extracted core, load, LO buffer) and the model then run side by side in one transient, with the same carrier, LO, 2 pF loads and 10 us window from 10 to 20 us.

Both runs are decks under ``benches/``: ``model_blocks.sp`` for the block runs and ``model_mixer.sp`` for the comparison. Each includes ``header.spice`` and ``cells.spice`` and takes the fitted values as ``.param`` lines. The bench writes a copy of each into its run folder with those values set, beside the corner's header and the cells, so ``ngspice -b model_mixer.sp`` there (with ``SPICE_USERINIT_DIR`` at the run's ``spice`` folder) repeats the run by hand. ``measure/ngspice.py`` starts every ngspice run of the command benches, the records and the sizing script, and fails a run that exits with an error, prints an error line or a stopped analysis, leaves a promised output unwritten, or runs past 30 minutes.

.. list-table:: model bench, nominal matching (model bench of the CI run's ``signoff run signoff/gopmix.toml``, transistors and model side by side)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model_gain_db (model)
     - 14.687
     - 18.503
     - 10.547
   * - transistor_gain_db (extracted core)
     - 14.720
     - 18.634
     - 10.548
   * - gain_error_db
     - 0.033
     - 0.131
     - 0.001
   * - fitted gm (uA/V)
     - 186.5
     - 211.6
     - 171.7
   * - fitted i_limit (uA)
     - 13.68
     - 11.08
     - 15.87
   * - fitted k
     - 6.46
     - 4.35
     - 6.41
   * - fitted r_load (kOhm)
     - 48.09
     - 69.85
     - 31.58
   * - fitted c_if (pF)
     - 3.300
     - 3.600
     - 2.994
   * - fitted i_lsb (nA)
     - 5.99
     - 4.66
     - 7.23

``signoff sim signoff/gopmix.toml model --corner tt`` takes 16.4 s with the extraction. The model's IF output lags the transistors' by 2.4 to 2.8 degrees, most likely the LO buffer's delay, which the model's bench LO does not have. The delay itself was not measured.

With the planted IF capacitor ten times too large (``faults/if_cap_tenfold.patch``), the fit follows the slip and the model gives 7.75, 8.43 and 6.67 dB against 7.79, 8.58 and 6.67 dB from the transistors, so model_agreement stays met and the project row model_gain (at least 8 dB on the model bench) fails at tt and ff.

Long records use the model fitted at each corner (``make model-records CORNER=c``, about 30 s each, run again with the decks as files, which moved compression and IIP3 in their fourth digit at most):

.. list-table:: records of the model
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - small-signal gain at 2 mV (dB)
     - 14.84
     - 18.81
     - 10.65
   * - input 1 dB compression, peak differential (mV)
     - 50.76
     - 35.87
     - 65.03
   * - IM3 at 10 mV per tone, 1.10 and 1.12 MHz (dBc)
     - -46.7
     - -41.1
     - -50.3
   * - IIP3 per tone, peak differential (mV)
     - 147
     - 106.7
     - 181.1
   * - 1 ms spectrum, sum tone at 2.1 MHz (dBc)
     - -14.6
     - -18.0
     - -10.7

The sum tone is the largest product in the 1 ms spectrum, attenuated only by the IF pole, and the next stage's filter must take it. The records give no LO or carrier component. The fitted model is balanced (i_ripple and i_offset are zero in the model bench's fit), so those components came out at -70 to -99 dBc, which is solver residue, while the transistors give 25 to 31 dB of LO rejection on their worst seed. LO feedthrough is therefore taken from the transistor runs only (the lo_rejection rows of the mixer bench), and ``benches/model_records.sp`` with ``benches/model_records.py`` now reports compression, intercept and the largest spur. At tt, IIP3 from 5, 10 and 20 mV per tone is 142.8, 147.0 and 151.8 mV with an IM3 slope of 2.9. Against the transistors (the bench's transistor deck at larger carriers), the model stays within 0.44 dB up to 80 mV peak (tt 50 mV: 14.09 dB extracted against about 13.9 dB; tt 80 mV: 12.35 against 12.76 dB; ss 80 mV: 15.25 against 15.29 dB). Its compression point is probably 10 to 15% low, because the real pair bends where the bleed current runs out rather than as a tanh.

Stock flow of cal_sar
---------------------

``flow/flow.py`` (``make flow``, bench flow) takes cal_sar with the kit's clock gate sg13g2_lgcp_1 and its clock stop, one sg13g2_and2_1 with pd inverted by sg13g2_inv_1, through OpenROAD-flow-scripts on ihp-sg13g2 with sg13g2_stdcell, from the RTL to a routed and filled layout in ``build/flow``. Timing uses the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate on early and late paths and 0.05 ns of hold margin. decision is timed against clk, arriving up to 75 ns after the rising edge and captured on the falling edge. en and pd clear the reset synchroniser at once and are released through it, and lo_sense enters a three-flop synchroniser, so all three are false paths. trim, busy and done have 37.5 ns output delays and 10 fF loads, and every input is driven by sg13g2_buf_1. The script fails unless the clk port drives exactly one pin, the clock stop's, and the clock stop drives the clock gate alone (through clock buffers at most).

Synthesis maps for area, and drive-2 logic cells, port buffers and the clock tree's dummy loads are left out, because the block runs at 16/3 MHz with about 16 ns of setup slack and everything it holds leaks in power-down.

.. list-table:: stock flow (bench flow, ``signoff sim signoff/gopmix.toml flow``, routed layout)
   :header-rows: 1

   * - Figure
     - Value
   * - routing violations (``detailedroute__route__drc_errors``)
     - 0
   * - worst setup slack, slow corner (ns)
     - 16.58
   * - worst hold slack, fast corner (ns)
     - 0.0697
   * - power after done, typical library 1.2 V 25 C (uW)
     - 0.286 (0.162 before the clock stop, 4.79 with the watchdog on the free clock)
   * - current after done (uA), row logic_current_after_done
     - 0.238 (0.135, 3.99)
   * - power in power-down, typical library (nW)
     - 43.85, all of it leakage
   * - current in power-down (uA), row logic_current_powerdown
     - 0.0365, against at most 0.02
   * - cells (fillers left out), flip-flops
     - 316, 34

The power after done comes from OpenSTA on the final database and parasitics, with lo_sense toggling at 1 MHz, en and decision static, pd low and the clock gate's enable low, which gives the gated clock and all 34 flops zero activity, so only the clock stop, the gate's clock pin and the buffers between them switch. The watchdog's eight flops ran on the free clock until the calibration's reshaping and took 3.01 uW of the 4.79 uW then. The figure rose from 0.135 to 0.238 uA with the clock stop. Before it, the clk port drove the clock gate's clock pin, and the report charged that net's switching to no cell, because a port drives it. The stop gate now drives it, so its switching counts, with the gate's own internal power. Of the rise, the gate itself is real extra power, while the net's share was always drawn from the chip's clock.

In power-down the report takes pd high, clk toggling at 16/3 MHz at its pin, lo_sense high (the LO buffer holds lop high in power-down), en high and decision low, with done high and then low; done high is the worse by 0.04 nW. The stop gate's output stays low, so nothing switches behind it, and the report holds no switching or internal power: the 43.85 nW are the leakage of the whole block. The 34 flip-flops (sg13g2_dfrbpq_1) leak 16.93 nW of it, the synthesised logic 22.97 nW, and the clock tree, clock gate, stop gate and buffers the rest. The row's 0.02 uA is 24 nW at 1.2 V, so the flip-flops alone take 70% of it.

Three attempts at the power-down current, each a whole flow run:

1. The clock stopped by sg13g2_and2_1 with pd inverted, on the stock flow's settings: 0.04309 uA, all of it leakage (51.71 nW, 344 cells).
2. The clock stopped by sg13g2_nor2b_1 (pd on its plain input, clk on its inverted one): 0.1139 uA, because the gate's inner inverter toggles with clk. Not kept.
3. The and2 form with area-oriented synthesis (ABC area mapping), no drive-2 logic cells, no port buffers, no dummy loads in the clock tree and 0.05 ns of hold margin: 0.03654 uA (43.85 nW, 316 cells). Kept. The same settings with speed mapping gave 0.04006 uA, and the flow's power recovery stops in global routing with two timing corners (STA-0103), so it was not used.

The row stays in the pending list with 0.0365 uA. The analog blocks draw 0.0086 uA in power-down at tt (mixer bench), so the whole IP draws about 0.045 uA in power-down, within its 0.1 uA, while the logic's share of the split is missed.

Logic bench and reset test
--------------------------

``benches/logic.py`` (bench logic, tt) compiles the RTL files of the mixer bench's Verilator library with iverilog into its run folder and runs cal_sar under d_cosim (``simulation="ivlng"``) against gopmix_mixer with the carrier muted and gopmix_comparator. The LO and clock are the mixer bench's sources. The bench lists bias, gilbert_core, gilbert_load, lo_buffer and trim_dac as its cells, so signoff hands it the tt header and their netlist (the extracted core and the other cells' schematics), and it fits the model itself before any case runs:

- ``benches/model_blocks.sp``, the model bench's block deck, gives r_load, c_if, i_lsb, the DAC's sign and the other parameters through the same fit as the model bench. A DAC whose bits move their current in different directions stops the fit, and the bench counts it as a failure.
- ``benches/model_mixer.sp`` runs the transistors of mismatch seed 16 (the kit's mismatch sections and ``seed=16`` in place of the nominal header, carrier muted) beside the model with i_ripple at 1 uA. The transistors' differential output over 10 to 20 us, less its mean, is fitted by least squares to the model's unit ripple, and the scale is the model's i_ripple. Seed 16 has the largest ripple of seeds 1 to 20 of this deck at tt on the netlist with the power-down (16.35 mV peak to peak, the others 0.33 to 9.17 mV, a scan with the bench's own fit; see the design failures for the seed it replaced), and the fit leaves 2.7% of the ripple's rms.

Every case is a copy of ``benches/logic.sp`` in a folder of its own, with the fitted values and the case's stimulus set as ``.param`` lines (en as a pulse, the offset as a staircase that steps while en is low, the LO gated by three times), so each reruns by hand there. Icarus allows one instance per ngspice process, so a sweep chains its searches in one transient with en rising every 39 us (39 LO and 208 clock periods). The offset is a source in series with the comparator's input. The ideal code replays the vote from the 16 ripple values that cal_sar samples, taken from a run at code 100000 at the same ripple: more than 8 keeps the bit, fewer clears it, and 8 ends the search at the trial code. Every search inside the trim range must end within the larger of the tie band and one LSB, because a kept bit leaves the residual on the positive side.

The cases run at 0, 0.5, 1 and 1.5 times the seed's ripple. Three cases of the power-down follow: pd high for 5 us after done (42 to 47 us), during bit 4's votes (17 to 22 us), and from 1 us before en to 6 us after it. The first must leave done, the code and the strobe unchanged through the power-down and the wake-up, and the other two must hold busy low, the code at 100000 and the strobe still while pd is high, then run a whole search from the wait once pd falls, within the sequence's count of clocks and to the ideal code. Beyond them the margin search raises the ripple (2, 4, 8, 16 and 32 times, then three halvings of the ratio between the last level that holds and the first that fails) until a search inside the trim range ends further from zero than the vote's dead band in the offset budget (1.4 mV at tt), and prints that level as ripple_margin. A larger ripple on the worst seed lowers it in proportion, and a vote whose tie band grows faster with the ripple (fewer strobes, or phases that do not pair up) lowers it too. Above 1.5 times the seed's ripple the margin search judges only the residual: a search whose final code differs from the vote's replay is printed and not counted, because at those levels a sample near the band's edge can differ from the ripple run's by more than the 0.02 mV decision margin, most likely through the sweep runs' 50 ns step, which was not isolated (1 such search of 73 at twice the ripple before the calibration's reshaping, none in the CI run after it, each ending inside the band). The other new figures move with their own slips: the fitted r_load, c_if and i_lsb with the load, capacitor and DAC cells, fit_i_ripple_ua and seed_ripple_pp_mv with the core's mismatch and the IF pole, ripple_fit_error with a ripple whose shape the model's commutated square wave does not follow (an LO duty cycle away from half, say), and time_reversals with the solver's rejected steps near the bridges' events.

.. list-table:: logic bench (bench logic of the CI run with the power-down, RTL in Icarus against the model fitted at tt from the extracted core and the other cells' schematics)
   :header-rows: 1

   * - Case or figure
     - Result
   * - fitted model
     - r_load 48.09 kOhm, c_if 3.300 pF, i_lsb 5.989 nA with a set bit into ifn, i_ripple 0.313 uA (seed 16, 16.35 mV peak to peak on the transistors, 16.23 mV on the model)
   * - offsets from -18.6 to +18.6 mV in 0.55 mV steps and five ties (73 searches), at each of the four ripple levels
     - every final code is the ideal one. Worst residual 0.576 mV (one LSB) with no ripple, then 0.393, 0.318 and 0.497 mV at 0.5, 1 and 1.5 times the seed's ripple, with tie bands of 0.167, 0.333 and 0.501 mV and 24, 42 and 61 searches ending on a tie
   * - enable to done
     - at most 186 falling clocks after en (34.75 us), synchroniser included; the longest search of the sweeps took 176
   * - strobes
     - windows of 9 to 16 strobes after 4, 16, 13, 11, 8 and 6 clocks of settling, the first at clock 36, each ending where the vote rule ends it on the decisions that cal_sar read, none after done, code stable and busy low after done
   * - no LO
     - done low for 96 us after en, no strobe
   * - LO 10 us late, offset 6.0 mV
     - done 40.75 us after en (30.75 us after the LO starts, 218 clocks), ideal code; late_lo_cal_time_us (row, at most 50 us)
   * - LO lost 1 us into bit 5's votes, back 6 us later
     - done stays low and busy high, the code is back at 100000 4.1 us after the last LO edge, no strobe until the LO returns, and the search run again ends on the ideal code 30.38 us after the restart
   * - LO lost 6.6 us after done, back 6 us later
     - done stays high and the code and strobe do not move
   * - pd for 5 us after done
     - done, the code (47) and the strobe unchanged through the power-down and the wake-up
   * - pd for 5 us during bit 4's votes
     - busy low and the code at 100000 while pd is high, no strobe; the search after pd ends on the ideal code 32.69 us (175 clocks) after pd falls
   * - en rising during pd
     - no search while pd is high; the search after pd ends on the ideal code 32.31 us (173 clocks) after pd falls
   * - ripple_margin (row, at least 1.5)
     - 4.757: at 4.362 times the seed's ripple the worst search ends 1.383 mV from zero, at 4.757 times 1.575 mV (tie band 1.584 mV). With seed 7's 10.84 mV on the netlist before, the margin was 6.73, which is about the same absolute ripple (73 and 78 mV peak to peak)
   * - reset test (``tests/cal_sar_reset.sv``)
     - no unknown output after en goes low and pd high with every input released from x, none of the 34 flip-flops (sequencer and LO watchdog) toggles after done, also through a power-down, no clock edge passes the clock stop in power-downs with en low, after done and during a search with clk running at its pin, and every flop holds its reset value through the power-down during the search

Each new figure has a slip that moves it: late_lo_cal_time_us grows with a longer wait, with a count of clocks that restarts when the LO appears (about 6 us more) and with longer settling; the vote-length check fails on a vote that ends at 8 agreeing decisions or runs on after 9; logic_current_after_done grows by about 0.24 uA for each flop left on the free clock; and the counts of ``make mixer-counts`` grow with every edge added to the run, a buffer in the clock's path or a faster LO edge. The whole bench took 164 s in the CI run before the calibration's reshaping, beside the other benches, over the 2 min that the CI budget gives it, most of it in the margin search (18 of its 40 ngspice runs); with the shorter searches and en every 39 us it took 116 s by hand on four threads beside three mixer runs, and 112 s in the CI run after the reshaping, within its 2 min. With the planted DAC slip (bit 3 of the trim DAC with its outputs crossed, ``faults/dac_bit3_steering.patch``) on a copy of the project, the fit stops on the DAC's bits and the bench prints failures = 1 beside dac_polarity's miss, so the configuration now holds that patch as a second fault against logic_bench.

When ngspice rejects a step after Icarus has advanced, the shim prints "time reversal in Icarus Shim VPI" and applies the inputs at Icarus's own later time. The bench counts these and fails a run whose reversal is longer than the bridges' own 100 ps delay. The CI run before the calibration's reshaping saw 124 reversals and the one after it 118, the longest 77.6 ps, at ripple levels of 1.5 and above, where the comparator's decision moves near the clock's falling edge; the CI run with the power-down and seed 16's ripple saw 134, the longest 86.3 ps. Before the bench started ngspice through ``measure/ngspice.py``, its own launcher ignored every error line, and such reversals passed unread in runs at three times the ripple and more.

The model's tie band is not the circuit's. The model's ripple is a square wave through the IF pole, sampled at the falling clock edge, while the transistor comparator strobes at the rising one. The circuit's band is bounded by the ripple's slope times T/32, about 1.1 mV at tt. ``make model-calibration`` runs the logic bench, then repeats the sweep at the seed's ripple over the whole trim range in 0.1 mV steps with the model that the bench fitted. Its run on the netlist before the power-down gave 373 searches under seed 7's ripple, 135 of them ending on a tie, worst residual 0.356 mV inside the trim range and none outside the tie band plus half a step (0.509 mV), with 5 time reversals of at most 21 ps. On the netlist with the power-down, under seed 16's ripple (16.23 mV peak to peak on the model), it gave 373 searches, 206 ending on a tie, worst residual 0.340 mV and none outside the tie band plus half a step (0.621 mV), with 10 time reversals of at most 52 ps and failures = 0 (plotted in ``doc/figures/calibration_residual.png``); its first sweep counted one failure, which the design failures describe. Away from ties the residual is one-sided, because a kept bit leaves the output on the positive side.

The sequencer's registers are one packed struct with a single idle value, which the reset and the restart after a lost LO both load. The old mixer bench's search (``benches/cal_sar.sp``, Verilator) printed the same figures before and after, and the two modules side by side in Icarus over 50 ms of random inputs (293 searches, 21 restarts) gave no output mismatch. Yosys keeps the same 34 flip-flops.

Run time
--------

Where the time goes
~~~~~~~~~~~~~~~~~~~

``make mixer-counts CORNER=ss`` runs the mixer bench once through signoff and then ``measure/time_split.py`` on its run folder. The script writes a copy of the run's deck (``counts.sp``, which reruns by hand there) that stops every 0.25 us, prints ngspice's own counts (``rusage``) and resumes, and that writes the clock, the LO, the strobe and the decision at every accepted point. The counts between stops are summed over the phases that the run's own waveforms and timeline mark: before en, the plan's 32-clock wait from en, each bit's window from the end of the one before to the falling clock edge after its last strobe, after done up to the power-down, the power-down, the wake-up up to the carrier, and the carrier with its spectrum window. The counted copy keeps the deck's own control script, so its timeline is placed from done as in the plain run. Every accepted point is also given to the last edge within 12 ns before it. The stops do not move the steps: the counted run of the first sequence took 74,824 accepted points, and the plain run 74,737.

.. list-table:: one mixer run at ss, extracted core, nominal matching, one thread: ngspice's counts by phase (``make mixer-counts CORNER=ss``)
   :header-rows: 1

   * - Phase
     - First sequence: accepted / rejected / iterations
     - Reshaped calibration (attempt 1)
     - Votes that end at 9 (attempt 3, kept)
   * - before en (0 to 4 us)
     - 3,055 / 485 / 8,972
     - 3,055 / 485 / 8,972
     - 3,055 / 485 / 8,972
   * - wait (32 clocks)
     - 4,610 / 713 / 13,917
     - 4,610 / 713 / 13,917
     - 4,610 / 713 / 13,917
   * - bit 5
     - 8,798 / 2,499 / 34,385 (16 clocks of settling)
     - 7,146 / 2,252 / 29,630
     - 4,083 / 1,260 / 16,731
   * - bits 4 to 0
     - 44,404 / 12,977 / 175,422
     - 40,475 / 12,448 / 164,200
     - 26,337 / 7,531 / 102,803
   * - after done
     - 13,957 / 2,146 / 43,013 (from 45.88 us)
     - 13,459 / 2,069 / 41,596 (from 38.75 us)
     - 19,285 / 2,938 / 58,400 (from 30.88 us)
   * - whole run (56.5 us, 64.5 us for the first)
     - 74,824 / 18,820 / 275,709
     - 68,745 / 17,967 / 258,315
     - 57,370 / 12,929 / 200,823
   * - analysis time, beside other runs
     - 343.7 s
     - 332.0 s
     - 241.7 s

The first sequence's run used a Verilator library built from the RTL before the reshaping, in a copy of an ss run folder. 91% of the analysis time is the loading of the device equations (316 of 344 s in the first run), so the time follows the iterations: about 1.2 ms an iteration for 251 MOS devices on this machine with other runs beside it.

By event, the accepted points within 12 ns after each edge are the same in all three runs:

- A clock edge that changes no state (before en, in the wait and the settling, after done) takes 19 points on its rise and 22 to 24 on its fall. The bench's pulse has a breakpoint at each end of its 2 ns ramp. At each, ngspice cuts the step, and the corner of the ramp excites the 50 ps time constant of the 1 kOhm source with the clock pin's 50 fF of wire, so the truncation error asks for steps of 1 to 2 ps (a dump of the accepted steps shows 2, 4, 8 and 15 ps after each corner of a quiet clock edge). The step then grows by at most twice a point back to the 5 ns limit, about a dozen points a corner. The clock goes only to the logic's input bridge, so these points are the price of the edge itself at reltol=1e-4, not of the circuit behind it.
- An LO edge takes 81 to 88 points. It has the same two corners, and between them the LO buffer's chain of near-minimum inverters, with its 1 fF inner nodes, switches while the input ramps and holds the step at 10 to 30 ps for about 2.5 ns. With the buffer replaced by ideal complementary sources in a run to 14 us (a run to learn from, not kept), the iterations before en fell by 12% and in the wait by 16%.
- A strobe takes about 195 points after its rise and 45 after its fall, with 4 iterations a point where a quiet edge takes 3. After the rise come the clock's own corners, the output bridge's 1 ns ramp into the strobe's kit buffer, the StrongARM's integration and regeneration (3 to 4.5 ns at ss), the self-timed stop (undecided, stop, halt, evaluate) and the precharge, each on nodes of 1 to 2 fF that switch in tens of ps; after the fall the arming chain. With the strobe kept from the comparator (the strobe line and its buffer still switching, a run to 22 us to learn from), a strobe window cost 4,400 iterations per us against 9,100, and a quiet one 2,200. So the comparator's own decision takes about half of a strobe's cost, the strobe's path through the bridge and buffer about a quarter, and the clock and the LO the rest.
- Between edges the run keeps about 370 points per us, twice the 5 ns limit's 200, because the regrowth after an edge runs on past 12 ns.

The split above gives the comparator's decisions about a third of the whole run. The rest goes to the edges of the clock, the LO and the strobe path, whose cost does not follow the comparator's size.

Three attempts at the run's time, each on the extracted core at ss:

1. The reshaped calibration (the wait's clocks and LO rises side by side, each bit's settling scaled to its trial step) and the bench's timeline moved 8 us earlier: 258,315 iterations, 6% fewer, with done at 38.75 us. Kept.
2. The bench's sources and the logic's bridges, each against its own reference run: edges of 5 ns on the bench's LO and clock (whole run, 260,742 iterations, 1% more); edges of 0.5 ns (6% more in a run to 14 us); smooth edges without breakpoints, a tanh of a sine with 2 and 5 ns edges (15% and 12% more to 14 us, the error control taking more points than the breakpoints did); the output bridges' ramps at 100 ps in place of 1 ns, beside the 5 ns edges (4% more in the strobe windows than with the 5 ns edges alone, run to 20 us). None kept. The bench's 2 ns edges cost the fewest points of those tried.
3. A bit's vote ends once 9 of its decisions agree, which gives the same bit and the same tie rule as 16 decisions (see the calibration sequence): 200,823 iterations, 27% fewer than the first sequence, with done at 30.88 us at ss nominal, where every bit's first 9 decisions agree. Kept. With the LO buffer's keeper pair removed afterwards (see the design failures), the netlist signed off took 202,271 iterations and 57,974 accepted points in the same counted run, its LO edges 84 to 93 points each.

Runs to learn from, to 14 us, each against the same reference: the LO buffer's inner nodes at 10 fF (3% more iterations, slower edges take more points), the comparator's logic nodes at 5 fF (4.5% more), the strobe's kit buffer replaced by 1 Ohm (5% fewer), and a 10 ns step limit (4% fewer). None is a change to make: the first two load the circuit, the third removes a real buffer, and the plan keeps the 5 ns step because a coarser one brought back the stalls at LO edges.

One mixer run at ss on the extracted core with the reshaped calibration and votes that end at 9 took 260.8 s of one thread (``/usr/bin/time signoff sim signoff/gopmix.toml mixer --corner ss --samples 0``, nothing else running, the extraction and the model load included), against the 2 min of the budget. The first sequence's run, rerun the same day from a copy of its ss run folder with nothing else running, took 390.9 s (ngspice alone), a third more. The 216 s recorded below for the first sequence came from an earlier day on the same machine, so its speed varies by more than half from day to day, and the figures to compare between days are the iterations. At that earlier day's speed the 200,823 iterations would take about 157 s. mixer_time stays in the pending list with these figures.

One mixer run at ss on the extracted core takes 216 s of one thread (``/usr/bin/time signoff sim signoff/gopmix.toml mixer --corner ss --samples 0``, machine otherwise idle, gear integration, including the extraction and the model load), over the budget of 2 min for each of the 63 runs. The first circuit's schematic run took 119 s with damped trapezoidal integration. Gear integration adds about 20% of time points, and the extracted core, whose every finger is its own device (58 transistors in place of 11) with 89 capacitors, adds about 25%. Merging the parallel fingers of the extracted netlist in a copy gave the same gain in about 20% less time, but the configuration simulates signoff's own extraction, so it was not adopted. The KLU solver in place of Sparse 1.3 was tried on a copy of the ss run folder beside an unchanged copy, both on one thread at the same load: 294.9 s against 289.9 s, so it was not adopted either. The run saves only the five nodes that the measurement reads.

The mixer run's timeline
~~~~~~~~~~~~~~~~~~~~~~~~

The mixer deck's control script stops the transient when done rises (or 50 us after en, when it does not), places every later event from done's own time by altering the sources' delays, resumes, and stops when the spectrum window ends. It writes the instants it placed to ``timeline.txt``, and ``measure/mixer_post.py`` reads them there and checks done's and pd's crossings in the data against them within 10 ns.

.. list-table:: the mixer run's timeline
   :header-rows: 1
   :widths: 34 22 44

   * - Span
     - Length
     - Why
   * - start-up before en
     - 3 us
     - the outputs leave the held-LO operating point (20 mV at ss nominal) with about 0.5 us; 0.005 mV is left at the first untrimmed window
   * - untrimmed windows, from en
     - 0.5 to 3.5 us and 3.5 to 6.5 us
     - three LO periods each, inside the wait and before the first strobe at about 6.75 us; untrimmed_mv is the later one
   * - done to the trimmed window
     - 1 us
     - the last code step settles to 0.01 mV at ss
   * - trimmed window
     - 3 us
     - three LO periods
   * - power-down
     - 5 us
     - powerdown_ua averages the last 2 us
   * - wake-up, pd falling to the carrier
     - 10.5 us
     - the last one-period average centred 10 us after pd falls ends at the carrier's start, so a wake-up over 10 us fails the row
   * - carrier to the spectrum window
     - 4 us
     - the carrier's switch-on through the IF pole dies out
   * - spectrum window
     - 10 us
     - coherent with 100 kHz, 1 MHz and 1.1 MHz

An altered source sets no breakpoints of its own in ngspice, and the control language reads no .param, so the offsets from done are vectors of the control script and en's instant a .param of the deck. The pd line's wire and gates still hold the steps on its edges: the rise crosses vdd/2 1.06 ns after its start in the ss run, where a 2 ns ramp crosses at 1.0 ns.

The two untrimmed windows agree within 0.003 to 0.029 mV at the three corners at nominal matching and within 0.08 mV over tt seeds 1 to 9 (``signoff sim signoff/gopmix.toml mixer --corner tt,ss,ff --samples 20``, stopped after its first 12 runs, extracted core). The difference grows with the offset, about 3% of it, because en's rise turns the comparator's preamplifier on, whose tail's drain step pulls vtail down for about 2 us and with it the pair current that carries the offset; the held state's own residue is under 0.01 mV.

.. list-table:: one mixer run at ss with the power-down, extracted core, nominal matching, one thread: ngspice's counts by phase (``make mixer-counts CORNER=ss``)
   :header-rows: 1

   * - Phase
     - Plan's spans: accepted / rejected / iterations
     - Spans cut to the measurements' needs (kept)
   * - before en
     - 3,083 / 493 / 9,082 (4 us)
     - 2,334 / 372 / 6,890 (3 us)
   * - wait and bits 5 to 0
     - 35,194 / 9,652 / 134,403
     - 35,231 / 9,564 / 134,162
   * - done to power-down
     - 4,127 / 677 / 12,507 (5 us)
     - 3,298 / 548 / 10,118 (4 us)
   * - power-down (5 us)
     - 3,306 / 266 / 8,337
     - 3,301 / 270 / 8,315
   * - wake-up
     - 8,415 / 1,300 / 24,842 (11 us)
     - 8,032 / 1,224 / 23,737 (10.5 us)
   * - carrier and spectrum window (14 us)
     - 10,614 / 1,624 / 33,229
     - 10,636 / 1,636 / 33,327
   * - whole run
     - 64,739 / 14,012 / 222,400 (65.9 us)
     - 62,832 / 13,614 / 216,549 (63.4 us)
   * - analysis time, beside other runs
     - 453.5 s
     - 463.8 s

Done rose 26.88 us after en in both runs, as in the run before the power-down, whose after-done phase took 58,400 iterations for 25.6 us, 8.6 us of it waiting for the latest done that the count allows. After done the run now takes 75,497 iterations for 33.5 us. In power-down an LO edge costs 21 to 26 points (85 to 90 when the LO buffer runs), and the clock's edges at the pin still cost 19 to 23 each, so the power-down costs 1,660 iterations per us against 2,260 in the wake-up. The run with the power-down takes 216,549 iterations, 7% over the 202,271 of the run before it, and mixer_time stays in the pending list with these figures. Each iteration costs more as well: on a quiet machine the first 8 us of the ss run took 22.6 s with the power-down and 19.7 s without it (18,734 and 18,705 iterations, a copy of each run's deck stopped at 8 us), 15% more for eleven more MOS devices (the bias cell's five, the NOR's two and the pd input's kit buffer) on 251. Runs to learn from, an LO-only deck of the LO buffer at ss to 20 us: the NOR input takes 18,697 iterations against 18,640 with the former inverter, and a buffer without its second inverters 17,336, so the NOR adds nothing and the buffer's inner nodes are not where the LO edge's cost lies; the rest of an LO edge's points come from the quad and the IF nodes that it switches.

The time of a whole CI run is recorded with each change as it lands, not in these notes.

Design failures
===============

Each entry gives a failure met while the circuit was built, its cause and its fix.

In the Gilbert core and bias
----------------------------

Input pair loaded by the quad
   The first core (degeneration 541 Ohm, quad w=0.82u, bleed of 3.6 reference widths, 45.5 kOhm loads) gave 13.87 dB at tt against 15.0 dB from the sizing. An AC run with the LO held showed 8.1 V/V against 9.9 V/V. The input pair's drain conductance (intrinsic gain about 28 at L = 1 um) works into the 22 kOhm of the quad's source node. The degeneration was cut to n gm Rs = 0.08 (281 Ohm), the quad was widened to 1.2u and the bleed raised to four reference widths with 48 kOhm loads. The core bench then gave 14.73 dB at tt.

Tail and bias copies above their ratio
   Copies of the 4u/4u vtail diode carry about 20 to 50% more than their width ratio, because their drains sit 0.2 to 0.4 V above the diode's. The 16-finger tail gave 17.3 uA and now has 15 fingers (16.3 uA). The bias copy that feeds the PMOS reference gave 1.22 uA and is now 3.3u wide. The comparator's preamplifier tail draws 3.0 uA against 2 uA for the same reason, which the supply figure includes.

Resistor below the PCell minimum
   The degeneration resistors were first sized with l=0.62u, below the rhigh minimum of 0.96u. They are now w=6u l=1.11u.

Power-down switch as a transmission gate
   The first cut of the bias cell's power-down switch was a transmission gate of 2u/0.13u halves, on the assumption that the diode's drain sits 0.5 to 0.65 V up, where neither half alone is well on at ss. The operating point puts it at 0.26 V at tt, so the NMOS half carried the whole 1.011 uA and the PMOS half 9 pA. The switch is one NMOS of 1u/0.5u, whose length keeps the open pin's leakage low in power-down.

In the LO buffer
----------------

LO buffer sized for three times its load
   The output stage was sized for 60 fF per output, an estimate made before the quad was sized. The quad's two gates take 7 fF of charge per edge at the core's operating point, so with 15 fF of wire the real load is about 22 fF. The output PMOS is now 0.6u and the pull-down 0.15u/0.4u. Over 20 seeds the crossings lie between 0.71 and 0.80 vdd at every corner, and the whole mixer gives 14.71 dB at tt.

A keeper whose flip stopped a mixer run
   The first clean-clone CI run of the reshaped calibration (``bash .ci/run`` on 6f17f43, empty HOME, the lock beside it, 2607 s on 8 cores) completed 62 of its 63 mixer runs: tt seed 17 stopped with "timestep too small" at 37.5014 us, after done, 1.4 ns into a falling LO edge, and ngspice named node rfp. Every other check passed, the five faults included, but offset_trimmed had no value for that seed, so gopmix gave SIGNOFF FAIL. The stop reruns by hand from the run's own deck at the same time point. Its last accepted point lies at a = 0.28 V, rising, with b1 pushed to 1.203 V and b2 at 0.16 V: the splitter's inverter, its transmission gate and the weak keeper pair between b1 and b2 were in contention, and on this waveform a crosses mid-rail 1.62 ns into a falling LO edge, lon 1.99 ns, lop 2.35 ns and cal_sar's lo_sense 2.50 ns. The step that failed therefore spans the keeper's flip, not the quad or the logic's bridges. The steps before it were 0.2 ns long, because the buffer's inner nodes carry 1 to 2 fF, and every retry down to 6e-21 s failed. The same deck with itl4=40 stopped at the same point, and with itl4=1000 it went through, so Newton does not recover from the failed step within ten iterations; ngspice names the node of the last failed iteration, rfp, a large capacitance behind 10 kOhm, which says nothing of the cause. The solver's options are not the fix. The earlier stops at LO edges (V1 and the stops the review found on other seeds) lay 1.4 ns into falling LO edges too, at the same instant of the buffer.

   The keeper pair is removed. It fought both drivers at every edge, and without it the lo_buffer bench (``signoff sim signoff/gopmix.toml lo_buffer``, schematic) gives at tt, ss and ff a crossing of 0.784, 0.771 and 0.816 vdd (0.769, 0.759 and 0.802 with the keeper), a skew of 0.049, 0.051 and 0.062 ns (0.124, 0.088 and 0.068) and 0.093, 0.081 and 0.137 uA (0.117, 0.098 and 0.164), so the block is better on every figure. With the keeper removed, the stopped seed's deck ran through by hand. Whether the circuit's own edges now let every seed and input complete is the subject of the open review cases on stops at LO edges, which a second seed draw and the input tolerances will test; this note records one stop and its mechanism, not a proof that none is left.

Power-down gate that skewed the LO's edges
   The input inverter became a NOR of lo and pd, first with series PMOS of 1.2u, twice the inverter's 0.6u, for the same rise. The lo_buffer bench at tt gave a skew of 0.152 ns between the delays from the LO's two edges, against 0.049 ns before, and 1.6u and 2u made it worse (0.226 and 0.28 ns). Narrower series devices give a slower rise of a, which the splitter's transmission gate and inverter pass alike: 0.8u gives 0.041 ns and 0.6u 0.047 ns at tt, and the PMOS are 0.8u.

In the trim DAC
---------------

DAC unit current
   A stack of six 0.3u/4u PMOS gave 8.36 nA per unit against 6.25 nA from the width ratio, because narrow devices conduct more per um than the 8 um reference. Eight devices give 6.27 nA. The sizing script carries this measured factor of 1.34.

In the comparator
-----------------

Wide single-finger PMOS off the tables
   A PMOS of w=40u in one finger simulated with a source-gate voltage 0.12 V above the tables, which are built from 10 um devices. The comparator's preamplifier pair fell into triode with a gain of 1. Every finger is now at most 10 um wide.

Decision memory in the comparator
   The NAND latch was driven directly by the StrongARM outputs, and its input capacitance depends on its state. The side that lost the previous decision was always the lighter one, so every decision at 0.1 mV repeated the previous one. Two matched inverters per side now isolate the latch.

Comparator kickback
   StrongARM inputs of 4 um2 kicked the comparator inputs by 4 mV at tt and 9 mV at ff, because the kick drove the preamplifier's pair out of saturation and its gate capacitance then coupled into the IF nodes. The StrongARM inputs are back at 1 um2, where the kick is 0.6 mV at tt and 1.8 mV at ff.

Decision glitch at ff
   At ff a slow ramp showed decision falling at +0.54 mV. On a small input both StrongARM outputs dip to about 0.5 V before one recovers, both first inverters switched, and the NAND latch saw both inputs low for about 0.1 ns. A doubled preamplifier tail was tried first and did not help. It was kept because it halves the gain resistor for the same gain. The first inverters now switch near 0.4 V, and the ramp points at ff moved to +0.032 and -0.024 mV.

Kick memory in the comparator
   The StrongARM stayed in evaluation for the whole strobe-high half period (93.75 ns), and the charge its input devices drew from the preamplifier outputs in that time depended on the decision. It leaked through the preamplifier's 1.69 MOhm loads before precharge took it back, so the next strobe saw a shift against the last decision: 0.025, 0.002 and 0.082 mV input-referred at tt, ss and ff (``comparator_kick`` bench, nominal). Shortening the bench strobe to 8 ns gave 0.0035 mV at ff, which located the cause. The latch now precharges as soon as either first inverter switches: a NOR of their outputs sets a stop latch of two NANDs, which strobe low clears, and a NAND of strobe and the stop latch drives the tail switch and the four precharge devices through an inverter. The memory is now 0.0009, 0.00001 and 0.0012 mV. The decision takes 0.3 to 0.45 ns longer (1.24, 1.87 and 1.06 ns at 0.1 mV), the idle current at ff rises from 0.024 to 0.031 uA, and the kick per strobe at the inputs falls from 0.61, 0.26 and 1.81 mV to 0.44, 0.19 and 1.42 mV. The offset is unchanged seed for seed within 0.02 mV. The old cell also gave no decision within 2 us at ff seeds 9 and 17 for 0.1 mV about their own offset, and the new one decides in every seed.

Comparator offset over its budget
   The first comparator's offset was over its 0.6 mV budget at ff. The sizing script had taken the kit's per-device sigma for the input pair's difference, without sqrt(2), and had divided the cross-coupled pair's share by the preamplifier's gain (see the record of the comparator's offset by device group). The preamplifier's tail is four copies of the vtail diode (6 uA at tt, 3 uA before): the pair's and the loads' gm double at about the same capacitance, so the gain rises (25, 32 and 18 at tt, ss and ff, from 20, 27 and 13.5) and the output time constant stays near its old value. The input pair is 26u/12u in four fingers (312 um2, three times the area): 0.35 mV sigma expected on these seeds, and l=12u rather than 8u lifts vgs so that the pair stays 37 mV above vdsat at ff (28 mV before) and 26 mV at the fast, hot, 1.08 V crossing with its inputs at 0.94 V (17 mV before); the tail keeps 0.40 V at ss. Its gates take 1.76 pF each (0.53 pF before), which the IF nodes carry. The loads are 160u/2u in 16 fingers, twice the area at the current density of the first circuit, so vsg and the pair's headroom stay. The StrongARM inputs are 4u/0.5u (2 um2), wider for gm/ID under the same tail switch; 8u/0.5u kicked the inputs by 7.1 mV at ff against 2.6 mV, for no gain in offset. The cross-coupled pairs are 16 times their area at the same W/L (NMOS 8u/1.04u, PMOS 4u/1.04u): with the NMOS pair alone at 6u/0.78u the PMOS pair at 2u/0.52u became the larger share (-0.60 mV at ff seed 5). The midpoint resistors, precharge devices and logic are unchanged.

Comparator bench under mismatch
   The first comparator bench ramped only over +-0.5 mV and tested +-0.1 mV about zero, so it could not serve a seed with a larger offset. The offset is now found by a 13-step bisection over +-4 mV, each probe one strobe from a settled operating point, and the decisions at +-0.1 mV are taken about each seed's own offset. A probe within 1 uV of the threshold stopped with timestep too small at reltol=1e-4, so the deck sets reltol=1e-6. tt seed 1 stopped at 4 ns because the run started from an operating point with busy low, and busy is now high from the operating point. ff seed 13 lay at -2.36 mV, outside a first search of +-2 mV. Each probe now ends 30 ns after its strobe, where the latch has decided even microvolts from its threshold, and takes its input from a source altered without a reset, which would read the kit again: about 30 s for the search in place of about 55 s. Steps of up to 1 ns in the probes stopped ss seed 6 with timestep too small before the strobe, so they stay at 0.2 ns.

In cal_sar and its flow
-----------------------

LO edges lost in the synchroniser reset
   With 5 LO rising edges required before the search, an en edge that fell on a falling clock edge gave 225 clock periods to done (42.19 us). The first LO rise after release arrived while the synchroniser was still in reset. The search now waits for 4 rising edges, which always arrive inside the 32-clock wait, and a sweep of the en edge in Icarus gave 223 to 224 clock periods.

A late LO pushes enable to done past 50 us
   With the LO starting 10 us after en (``make crossings``, ss), done rose 52.19 us after en, which is 42.19 us after the LO starts. The watchdog holds the search in reset while the LO is missing, and the 32-clock wait restarts when the LO appears, so the wait does not overlap the missing LO. The calibration still lands within 0.4 mV over three seeds. The calibration_time row assumes the LO runs at en, and for a late LO it holds only if the LO starts within about 7.8 us of en. Counting the wait from en while the LO is missing would give about 50 us for a 10 us late LO, because 4 LO periods and 192 clocks follow the LO's start in any case. That change to cal_sar has not been made, and the condition is stated in the README.

   Fixed: the wait now counts its 32 clocks from en and the LO's 4 rising edges side by side, and an LO missing during the wait clears only the count of its edges. Each bit settles for a count scaled to its trial step (see the calibration sequence), so the search takes 154 clocks after the wait. The logic bench's late-LO case prints the enable-to-done time as late_lo_cal_time_us, a project row of at most 50 us (42.44 us against the model), and the transistor run at ss is recorded with the crossings.

Clock current after done over its budget
   cal_sar draws 3.99 uA after done (4.79 uW) in the CI run against the 0.5 uA line of the current budget (the estimate from Liberty was 1.4 uA). By the flow's instance report of that run, the watchdog's eight flops on the free 16/3 MHz clock take 3.01 uW, the free clock's buffers 0.65 uW, the other cells (the timer's logic and one clock inverter per falling-edge flop) 0.76 uW, hold buffers 0.28 uW, the clock gate 0.08 uW and the gated sequencer flops 0.015 uW. One flop's clock pin costs about 53 fJ a cycle (0.24 uA), so the line cannot be met while the 16/3 MHz clock reaches more than the gate and about one flop. Moving the watchdog to the rising edge would save the inverters (about 0.3 uA). A watchdog clocked from the LO and sampled on a divided clock would come to about 0.65 uA by the same per-flop figures. Neither change has been made. The supply current row holds with the logic included (18.33 + 3.99 uA at tt against 36 uA). The first flow run, on the RTL before the sequencer's registers became one struct, gave 4.98 uW.

   Fixed: once done, the code holds whether the LO runs or not, so the watchdog needs no clock after done. It now runs on the gated clock, whose enable is not done alone, and an LO lost after done changes nothing. The stock flow's power report then gives 0.162 uW (0.135 uA at 1.2 V) after done at the typical library (flow bench run by hand on the new RTL); the project row logic_current_after_done holds it at 0.5 uA. The reset test now holds all 34 flops, the watchdog's included, to no toggle after done.

Hold repair on the clock uncertainty
   A single 0.2 ns clock uncertainty also applied to hold, so a counter's own feedback path (0.15 ns at the fast corner) missed hold and the flow added 67 delay cells. Setup and hold uncertainty are now set apart (0.2 and 0.05 ns), which leaves about ten hold buffers.

Clock tree balanced across the gate
   The tree builder treated the clock gate as a macro sink and balanced the free branch against the gated one, which put seven buf_4 on the free clock (about 2.1 uW after done). ``-no_insertion_delay`` and ``-buf_list sg13g2_buf_1`` in CTS_ARGS leave three buffers on the free clock (0.62 uW in the first run, 0.65 uW in the CI run). CTS_ARGS replaces the whole argument list, so the cluster size of 8 and the 100 um buffer distance are set there too.

Flow tool traps
   ``report_power -highest_power_instances`` is not a command of this OpenROAD, so the script writes ``report_power -instances`` to a file. ``report_worst_slack`` has no ``-corner``, so per-corner slack comes from ``report_checks -scenes``. The clock gate, which the kit marks dont_use, passes synthesis and every repair step unchanged when instantiated by name, and the script fails unless exactly one is in the final netlist. strobe is seen as part of the clock network and left as a clock-only output.

Clock stop inside the flops' leakage
   The logic's power-down row gives cal_sar 0.02 uA, 24 nW at 1.2 V, and the routed block leaks 43.85 nW with nothing switching (see the stock flow's record): its 34 flip-flops alone leak 16.93 nW at the typical library. The clock stop leaves no switching power behind it, so the remaining current is the leakage of the registers that hold the code and of the logic around them, which the kit's one threshold voltage and the flow's settings cannot bring under the row. The row stays pending with three attempts.

In the Verilog-A model
----------------------

Model of the wrong polarity
   With lop held high the transistors' ifp - ifn rises with rfp - rfn, and the first model's fell. The pair's current now enters the mixing current with a minus sign. The bench prints phase_error_deg, which would show a flip as 180 degrees.

Model loaded too late
   ngspice loads an OSDI library only from an init file. pre_osdi in a batch deck's .control section comes after the netlist is parsed, and the device then reads as an unknown model type. The configuration loads it through ``[spice] osdi``, and the logic bench writes a .spiceinit into its run folder, one level above its cases.

Division by zero at the first Newton step
   The model's switching function and comparator divide by v(vdd, vss), which is zero at the first iteration of the operating point, so every node went to NaN. The supply is floored at 0.1 V inside the model.

Switching function that is not a tanh
   A sweep of lop - lon at tt reads k as 4.7 near zero and 8.4 near full swing. k is a least-squares fit over the sweep (6.46 at tt). Gain moves by 0.04 dB between k = 3 and k = 12, because the LO edges are fast.

Pair limit that depends on the fit span
   A tanh fitted near 20 mV gives i_limit of about 16.5 uA, over +-60 mV 13.7 uA and near 100 mV 12.8 uA at tt. The span is set at +-60 mV, three times the carrier's peak.

Vectors lost between operating points
   ``alter`` with a vector from an earlier ``op`` failed with "no such variable", because each run opens a new plot. The block deck passes the supply and its sweep points to its control section with ``.csparam``.

In the logic bench
------------------

Vote compared with >= is no fault
   At the last strobe a count of exactly 8 takes the tie branch before the kept code is read, so ``votes_total >= Majority`` behaves as ``>`` and a fault built on it changes nothing. The planted logic fault (``faults/vote_last_strobe.patch``) judges the kept bit on the count before the last strobe, and the logic bench counts 58 failures with it.

Two Icarus instances in one process
   Two d_cosim instances with their own copies of libvvp abort with ``codespace_init: Assertion current_chunk == 0``, because the copies' globals interpose. Each run holds one instance and chains its searches.

Model strings lowered
   ngspice lowers the case of a model's string parameters, so an image path with capitals pointed nowhere, and the runs finished with no logic and only a warning about mismatched counts. The image is named relative to the run folder, and a run whose log shows the image did not load fails.

Struct patterns across tools
   Icarus 13 rejects a named pattern and Yosys's read_verilog cannot evaluate a positional one in a localparam, so the idle value is a plain concatenation with each field labelled.

A model typed in from other runs
   The first logic bench set r_load, c_if, i_lsb and the DAC's sign from older schematic runs, and scaled i_ripple to the worst seed's 10.17 mV, then checked the model's ripple against that same 10.17 mV, a check that could not fail. A DAC with its polarity reversed would have left the bench passing. The bench now fits every parameter from its own block runs at tt and i_ripple from a transistor run of seed 7, and judges the ripple by the margin search in place of the scaled check.

Error lines that the bench never read
   The first logic bench started ngspice with its own launcher, which looked only at the exit code and at the Icarus image, so "time reversal in Icarus Shim VPI" lines from runs at three times the ripple and more passed unread. Every bench now starts ngspice through ``measure/ngspice.py``, and the logic bench counts the reversals and bounds their length.

Ripple seed that stopped being the worst
   The logic bench fits its model's LO-rate ripple to one mismatch seed of the model bench's comparison deck (bias, core, load and LO buffer), the largest of seeds 1 to 20 at tt. The kit draws mismatch in instance order, so the power-down's devices at the head of the bias cell gave every later device of that deck a new draw. Seed 7's ripple fell from 10.83 to 5.40 mV peak to peak, and ripple_margin, counted in units of that seed's ripple, rose from 6.73 to 14.67 without any change to the vote. A scan of seeds 1 to 20 with the bench's own fit on the new draw (model bench's header and netlist at tt, extracted core) gave 0.33 to 16.35 mV, the largest at seed 16, then 9.17 (20), 8.98 (14) and 8.22 mV (2). The bench now fits seed 16 (16.35 mV, i_ripple 0.313 uA, 2.7% rms residual) and gives ripple_margin = 4.757 with failures = 0 (``signoff sim signoff/gopmix.toml logic --corner tt``). Any device added ahead of these blocks redraws them again, so the scan must be repeated with each such change.

Decision pulse inside the read window
   The sweep of ``make model-calibration`` on the netlist with the power-down counted one failure: at +17.05 mV and the seed's ripple, a vote ran 10 strobes where the bench read nine 0 decisions and its rule ends a vote at 9. The falling clock edge of the ninth strobe fell 1.1 ns after an LO edge (at 3488.0011 us), and the model's continuous comparator answered the ripple's step with a decision pulse of 0.56 ns, from 0.42 ns before the edge to 0.14 ns after it. cal_sar read the 1, while the bench read 0 at both ends of its ±0.5 ns window and took the decision as certain. The bench allows either reading of a decision that changes inside the window, and now counts a pulse that rises and falls there as such a change; the same sweep then gave failures = 0. The vote and the logic are unchanged.

In simulation and benches
-------------------------

Mixer run stopped at ss
   With gear integration and reltol=1e-4 the mixer run at ss stopped at 46 us with "timestep too small" on the node ibias, just after done. The same run with the trapezoidal default completed at ss, tt and ff, and with fewer time points (46,900 against 61,800 at tt). Gear with rshunt=1e12 also completed, but was slower. The configuration uses the default integration with reltol=1e-4. A run with reltol=1e-3 stopped at 36 us at tt with the same message.

Mismatch runs stopped at LO edges
   Mixer runs stopped now and then with "timestep too small" at an LO edge, either right at its start or about 1 ns in, where lop switches and cal_sar's lo_sense input changes. The first full sign-off run lost 2 of its 63 runs this way and the second 9. A run saved whole up to a stop showed the output of the strobe buffer and the internal gate nodes of the kit buffers' PSP devices alternating in sign from one time point to the next, which is the ringing of trapezoidal integration on nodes with time constants of ps. Each change below was tried on the runs that had stopped, one seed at a time:

   - itl4=100, or minbreak=1e-12 alone: no change.
   - Gear integration: mended some runs and stopped others.
   - Damped trapezoidal integration (xmu=0.4): mended all 9 runs of the second sign-off run, but 3 others stopped in the third.
   - xmu=0.4 with minbreak=1e-10, which merges breakpoints that lie closer than 0.1 ns, as the bridges' events do around an LO edge: mended the third run's 3, but 2 of the second run's stopped again.
   - The same with a largest step of 5 ns in place of 20 ns: completed all 12 runs that had stopped in the second and third sign-off runs, which share their netlist and seeds.

   The configuration then used xmu=0.4 and minbreak=1e-10, and the mixer bench takes steps of at most 5 ns. The next sign-off run with these settings still lost 3 of its 63 runs (ss seed 17 and ff seeds 10 and 14, at 21.0, 56.0 and 11.5 us), so the stall is not mended. Its cause has not been found. Since each setting changes which seeds stall, it is most likely numerical rather than a fault of the circuit, but that has not been shown. offset_trimmed stands in the pending list until every run completes. Longer bridge and logic delays in cal_sar (1 ns in place of 0.1 ns) also completed two stalled runs in a single trial and are the next thing to try. A 96 fF capacitor on the bias input and the estimated wire loads on the input nets were added while the cause was sought. They did not mend the stops, and they stay because the nets have that capacitance.

Stalls at LO edges, attempts since
   Each attempt below was judged on full sets of mixer runs (3 corners and 20 seeds each), because a change that mends the stalled seeds tends to stop others. A change is accepted once all 63 runs complete on three netlists: the first circuit's, the one with the memoryless comparator, and the one with the extracted core.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 44

      * - Change
        - Netlist
        - Runs
      * - Gear integration, maxord=2, in place of xmu=0.4
        - first circuit
        - A sign-off run of the first circuit with these options completed all 63 runs (worst offset after calibration 3.35 mV at ff seed 12). Here, ``signoff sim ... mixer --samples 20`` completed 21 of 21 at tt, ss and ff, and ss seed 17 completed alone in 64,259 time points.
      * - xmu=0.4 as before, with 0.2 vdd of hysteresis on cal_sar's input bridges
        - first circuit
        - ss seed 17 completed (53,322 time points), but tt seeds 5 and 12 stopped at 16.0012 and 63.0008 us. Not kept.
      * - Gear integration, maxord=2
        - memoryless comparator
        - 62 of 63 completed. ff seed 2 stopped at 12.5012 us with trouble at lo, the LO buffer's input, 1.2 ns into an LO edge.
      * - Estimated wire loads of 1 fF on the five inner nodes of the LO buffer, with gear integration
        - memoryless comparator
        - ff seed 2, which had stopped, completed in 52,593 time points. The full set completed 21 of 21 at tt and ss and 20 of 21 at ff: ff seed 17 stopped at 16.9999 us, 0.1 ns before an LO edge that falls together with a falling clock edge. Not found further.
      * - The same
        - extracted core
        - 63 of 63 in the CI run (``bash .ci/run`` on a clean clone, extracted core).

   ss seed 17 was rerun with xmu=0.4 and every node saved from 20.99 us. It stopped at 21.0010 us with a step of 6.25e-21 s and trouble at rfp, as in the sign-off run. The last accepted point lies where the bench LO (0.51 V at 1.08 V supply) crosses the LO buffer's input inverter, before lop moves and before cal_sar's lo input changes. No saved node alternated by more than 2 pV between the last points, so the ringing seen in earlier stalls was not the trigger here. The stall therefore sits in the Newton iteration right at the LO buffer's first switching and is not a fault of the circuit's function, which gear integration carries through in every run so far. Gear's L-stable order 2 damps the fastest nodes (the PSP devices' internal gate nodes with ps time constants) where damped trapezoidal integration does not. Its cost is about 20% more time points. A rerun of the stalled ff seed 2 (memoryless comparator) stopped again at 12.5012 us with trouble at lo. Every inner node of the LO buffer carried only the gates and junctions of minimum devices, a fraction of a fF against drivers of tens of uA, so each switched with a time constant of a few ps while the input inverter passed its threshold, and the Newton steps at that instant failed with the step cut to 6e-21 s. The run stopped at the same place without the co-simulation in the ripple runs, which also points at the buffer. With an estimated wire load of 1 fF on each of its five inner nodes, as the other nets of the schematic already carry, the same seed completed, in fewer time points than the runs that had never stalled.

Stalls at LO edges without any logic
   6 of 200 ripple runs (gear integration, no d_cosim, bridge or clock) stopped with timestep too small about 1.1 ns into an LO edge, where the LO buffer's input inverter switches. The two logs kept show tt seed 3 (tail group) at 9.50112 us on rfp and seed 5 (pair group) at 5.00105 us on ibias. All six completed with a largest step of 2.5 ns. The stall therefore lies in the analog netlist at the LO buffer's first switching and not in the co-simulation. The mixer keeps its 5 ns step, and the LO buffer's inner nodes now carry wire loads (see the attempts above). The ripple runs have not been repeated with them.

Mixer run stopped by the ideal bench current
   The first CI run of the repaired netlist stopped tt seed 16 with timestep too small at 17.5014 us, 1.4 ns into a falling LO edge, with ngspice naming node ibias, the signature of the earlier stops on seeds and waveforms outside CI. A copy of that run folder rerun by hand stopped at the same time. The bench fed ibias from an ideal 1 uA source, which holds its current at any voltage, so a Newton step that leaves the diode off can drive the node far outside the supply. With the bench current taken from the output device of a PMOS mirror (4u/4u devices, the input branch on a supply of its own, placed after the mixer so that the seeds keep their draws), as the chip's reference gives it, the same seed completed (14.77 dB, 1.28 mV before and 0.72 mV after calibration). Both mixer decks now use the mirror. The noise, supply, core, ripple and model decks keep the ideal source, and the full test of the stops (a second seed draw and the edges of the input waveforms) has not run.

Operating point of two ss seeds
   Two ss seeds of the second run found no operating point: gmin and source stepping failed and every node went to NaN. The likely cause is nodes with no DC path but leakage, such as the comparator's preamplifier source node and the StrongARM's tail node while busy and strobe are low. This was not isolated further. rshunt=1e12, a shunt of 1 pS from every node to ground, gave the operating point of the failing seed. At 1 V it draws 1 pA, 0.02% of one DAC step.

Clock buffer cost
   The kit buffer on cal_sar's clock input switched at every clock edge and added a third of the time points of the mixer run (46,900 against 31,000 at ss). The clock now goes straight to its input bridge. The logic's clock tree draws nothing in the co-simulation in either form.

A command bench ran without its logic
   ngspice goes on when it cannot load a d_cosim library, and a command bench that includes ``gopmix.spice`` itself gets no ``$ROOT`` substitution. The first ripple runs printed an 18.9 mV offset with no cal_sar. The ripple bench now holds cal_sar in its wait state with kit buffers and fails on any ngspice error line.

Switching mismatch off moves the other draws
   An instance with ``mm_ok=0`` draws no random numbers, so every later instance takes another draw, as a three-device test showed. In the ripple bench each switched device is followed by a shorted copy with the opposite switch. Seed 18 with every group on then gave the mixer's own untrimmed offset (3.200 mV).

Extracted mixer run over its time budget
   One mixer run at ss on the extracted core took 222 to 238 s of one thread on a machine with a load of 11 to 12 on 8 cores, against 177 s for the schematic run in the same conditions and a budget of 2 min. Magic extracts each finger as its own device (58 transistors in place of 11) and adds 89 capacitors. Merging the parallel fingers in a copy of the netlist gave the same gain (18.618 dB) in 188 s, but the configuration simulates signoff's own extraction. The timing on an idle machine is in the run time section.

Tool traps
   In a ``.control`` block, ``>`` in a ``let`` line is read as an output redirection and writes a file, so the benches compare with ``gt`` and ``lt``. A vector made by ``let`` belongs to the plot of its run and is gone after a reset. Verilator's -Wall rejects a non-blocking assignment in ``always_latch`` (COMBDLY), so the clock gate's latch uses a blocking one. vlnggen names its library after a .v source and leaves the name empty for .sv sources, so the make rule renames it.

A planted fault that the power-down current could not catch
   The first planted fault of the power-down left out the pull-up that holds vbp at vdd. On a copy of the project at tt the mixer bench gave 0.0186 uA in power-down, within the 0.08 uA row, because vbp rises by itself as the PMOS reference's diode discharges its gates, and the bleed and DAC currents die within the first microseconds of the 5 us power-down; the wake-up took 7.56 us. The planted fault is now the top level's slip of tying the bias cell's pd pin to vss, which leaves the core and the DAC on (18.4 uA in power-down on a copy at tt) and leaves normal operation as it is.
