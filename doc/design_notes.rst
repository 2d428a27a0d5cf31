Design notes
============

These notes keep the design failures met while the first complete circuit was built, each with its cause and fix, and the runs that the design relies on. Every figure here is from the hand-written schematics, simulated in ngspice with the kit's models through ``signoff sim signoff/gopmix.toml BENCH --corner CORNER``, at nominal matching unless a seed is named. Mismatch figures marked as estimates come from the kit's Pelgrom coefficients (3.9 mV um for sg13_lv NMOS, 2.2 mV um for PMOS) and not from a simulation.

Sizing
------

``sizing/gmid.py`` sweeps a 10 um sg13_lv NMOS and PMOS at seven lengths (0.13 to 8 um) at each corner, with the drain 0.3 V from the source, and keeps drain current, gm, gds, threshold, gate capacitance and noise densities per um of width. At L = 1 um and tt the weak-inversion plateau of gm/ID is 31.5 /V, so the slope factor is 1.23. ``sizing/core.py`` and ``sizing/periphery.py`` size every device from these tables and print each size with its gm/ID, current and reason. The degenerated gain is taken as (2/pi) gm R_L / (1 + n gm Rs), with gm at the real inversion level of the pair (gm/ID 29 at tt, 92% of the plateau).

Design failures
---------------

Input pair loaded by the quad
   The first core (degeneration 541 Ohm, quad w=0.82u, bleed of 3.6 reference widths, 45.5 kOhm loads) gave 13.87 dB at tt against 15.0 dB from the sizing. An AC run with the LO held showed 8.1 V/V against 9.9 V/V. The input pair's drain conductance (intrinsic gain about 28 at L = 1 um) works into the 22 kOhm of the quad's source node. The degeneration was cut to n gm Rs = 0.08 (281 Ohm), the quad was widened to 1.2u and the bleed raised to four reference widths with 48 kOhm loads. The core bench then gave 14.73 dB at tt.

Tail and bias copies above their ratio
   Copies of the 4u/4u vtail diode carry about 20 to 50% more than their width ratio, because their drains sit 0.2 to 0.4 V above the diode's. The 16-finger tail gave 17.3 uA and now has 15 fingers (16.3 uA). The bias copy that feeds the PMOS reference gave 1.22 uA and is now 3.3u wide. The comparator's preamplifier tail draws 3.0 uA against 2 uA for the same reason, which the supply figure includes.

Resistor below the PCell minimum
   The degeneration resistors were first sized with l=0.62u, below the rhigh minimum of 0.96u. They are now w=6u l=1.11u.

Wide single-finger PMOS off the tables
   A PMOS of w=40u in one finger simulated with a source-gate voltage 0.12 V above the tables, which are built from 10 um devices. The comparator's preamplifier pair fell into triode with a gain of 1. Every finger is now at most 10 um wide.

Decision memory in the comparator
   The NAND latch was driven directly by the StrongARM outputs, and its input capacitance depends on its state. The side that lost the previous decision was always the lighter one, so every decision at 0.1 mV repeated the previous one. Two matched inverters per side now isolate the latch.

Comparator kickback
   StrongARM inputs of 4 um2 kicked the comparator inputs by 4 mV at tt and 9 mV at ff, because the kick drove the preamplifier's pair out of saturation and its gate capacitance then coupled into the IF nodes. The StrongARM inputs are back at 1 um2, where the kick is 0.6 mV at tt and 1.8 mV at ff.

Decision glitch at ff
   At ff a slow ramp showed decision falling at +0.54 mV. On a small input both StrongARM outputs dip to about 0.5 V before one recovers, both first inverters switched, and the NAND latch saw both inputs low for about 0.1 ns. A doubled preamplifier tail was tried first and did not help. It was kept because it halves the gain resistor for the same gain. The first inverters now switch near 0.4 V, and the ramp points at ff moved to +0.032 and -0.024 mV.

DAC unit current
   A stack of six 0.3u/4u PMOS gave 8.36 nA per unit against 6.25 nA from the width ratio, because narrow devices conduct more per um than the 8 um reference. Eight devices give 6.27 nA. The sizing script carries this measured factor of 1.34.

LO edges lost in the synchroniser reset
   With 5 LO rising edges required before the search, an en edge that fell on a falling clock edge gave 225 clock periods to done (42.19 us). The first LO rise after release arrived while the synchroniser was still in reset. The search now waits for 4 rising edges, which always arrive inside the 32-clock wait, and a sweep of the en edge in Icarus gave 223 to 224 clock periods.

Mixer run stopped at ss
   With gear integration and reltol=1e-4 the mixer run at ss stopped at 46 us with "timestep too small" on the node ibias, just after done. The same run with the trapezoidal default completed at ss, tt and ff, and with fewer time points (46,900 against 61,800 at tt). Gear with rshunt=1e12 also completed, but was slower. The configuration uses the default integration with reltol=1e-4. A run with reltol=1e-3 stopped at 36 us at tt with the same message.

Mismatch runs stopped at LO edges
   Mixer runs stopped now and then with "timestep too small" at an LO edge, either right at its start or about 1 ns in, where lop switches and cal_sar's lo_sense input changes. The first full sign-off run lost 2 of its 63 runs this way and the second 9. A run saved whole up to a stop showed the output of the strobe buffer and the internal gate nodes of the kit buffers' PSP devices alternating in sign from one time point to the next, which is the ringing of trapezoidal integration on nodes with time constants of ps. Each change below was tried on the runs that had stopped, one seed at a time:

   - itl4=100, or minbreak=1e-12 alone: no change.
   - Gear integration: mended some runs and stopped others.
   - Damped trapezoidal integration (xmu=0.4): mended all 9 runs of the second sign-off run, but 3 others stopped in the third.
   - xmu=0.4 with minbreak=1e-10, which merges breakpoints that lie closer than 0.1 ns, as the bridges' events do around an LO edge: mended the third run's 3, but 2 of the second run's stopped again.
   - The same with a largest step of 5 ns in place of 20 ns: completed all 12 runs that had stopped in the second and third sign-off runs, which share their netlist and seeds.

   The configuration therefore uses xmu=0.4 and minbreak=1e-10, and the mixer bench takes steps of at most 5 ns. The next sign-off run with these settings still lost 3 of its 63 runs (ss seed 17 and ff seeds 10 and 14, at 21.0, 56.0 and 11.5 us), so the stall is not mended. Its cause has not been found. Since each setting changes which seeds stall, it is most likely numerical rather than a fault of the circuit, but that has not been shown. offset_trimmed stands in the pending list until every run completes. Longer bridge and logic delays in cal_sar (1 ns in place of 0.1 ns) also completed two stalled runs in a single trial and are the next thing to try. A 96 fF capacitor on the bias input and the estimated wire loads on the input nets were added while the cause was sought. They did not mend the stops, and they stay because the nets have that capacitance.

Operating point of two ss seeds
   Two ss seeds of the second run found no operating point: gmin and source stepping failed and every node went to NaN. The likely cause is nodes with no DC path but leakage, such as the comparator's preamplifier source node and the StrongARM's tail node while busy and strobe are low. This was not isolated further. rshunt=1e12, a shunt of 1 pS from every node to ground, gave the operating point of the failing seed. At 1 V it draws 1 pA, 0.02% of one DAC step.

Clock buffer cost
   The kit buffer on cal_sar's clock input switched at every clock edge and added a third of the time points of the mixer run (46,900 against 31,000 at ss). The clock now goes straight to its input bridge. The logic's clock tree draws nothing in the co-simulation in either form.

Tool traps
   In a ``.control`` block, ``>`` in a ``let`` line is read as an output redirection and writes a file, so the benches compare with ``gt`` and ``lt``. A vector made by ``let`` belongs to the plot of its run and is gone after a reset. Verilator's -Wall rejects a non-blocking assignment in ``always_latch`` (COMBDLY), so the clock gate's latch uses a blocking one. vlnggen names its library after a .v source and leaves the name empty for .sv sources, so the make rule renames it.

Block results
-------------

The design benches below are not rows of the specification. Each was run once at each corner on the schematic, with ``signoff sim signoff/gopmix.toml BENCH --corner CORNER``, before the 96 fF capacitor was added to the bias input. That capacitor carries no DC current, and the benches were not run again after it. The trim_dac, lo_buffer and comparator benches build their own reference diodes in place of the bias cell, and the lo_buffer bench loads each output with 60 fF, about three times the quad's gates. Their mismatch runs have not been made.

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

The logic design bench (``cal_sar``, behavioural comparator and DAC, Verilator logic, kit buffers as transistors) gave at tt, ss and ff: done 41.86 us after en without a tie, 11.86 us with a tie on the first bit, done held low until 42.1 us after an LO that starts 10 us late, and done falling 4.6 us after the LO stops, with the search run again once it returns.

The LO watchdog keeps eight flip-flops and the clock gate's clock pin on the free clock after done. From the kit's typical Liberty this is estimated at about 1.4 uA, over the 0.5 uA line of the budget and well inside the 36 uA limit. The co-simulated logic draws nothing, so the supply figure of the mixer bench does not include it.

Run time
--------

One mixer run at ss takes 119 s of one thread with the final netlist and options (``/usr/bin/time signoff sim signoff/gopmix.toml mixer --corner ss --samples 0``, on an otherwise idle machine), within the 3 min that the CI budget allows for each of its 63 runs. Before the stalls at LO edges were worked on, with 20 ns steps, the same run took 100 s. The run saves only the five nodes that the measurement reads. The whole of ``.ci/run`` on a clean clone took 1097 s and 1118 s of wall time on 8 cores in its last two runs, nearly all of it in the 63 mixer runs.
