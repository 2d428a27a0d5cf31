Design review
=============

The architecture was reviewed before any circuit existed, by reading and hand calculation against the requirements, the plan and the locked limits. Each finding below was shown with a concrete failing case, and the plan was changed for each. A second reading of the plan and the specification added the cases numbered S. After the first circuit ran, its sign-off run and the waveforms of its worst seeds were read, and the revised plan was read again, which added the cases numbered V. Once the whole specification was built and signed off, a clean clone's sign-off run, its netlists and the waveforms of its nominal and worst seeds were read, and the plan for power-down and the I/Q pair was read as well, which added the cases numbered W. Once the comparator's repair had landed, a clean clone's CI run was read with ngspice's own counts for one mixer run before and after the repair, the logs of all 63 mixer runs, the model bench's deck and mixer runs that CI does not make, which added the cases numbered X. Once the calibration's reshaping had landed, the plan's power-down, I/Q pair and drawn blocks were read against the built cells, the logic and the measured run cost, which added the cases numbered Y. No limit was eased.

The last column says what has run so far, and whether each run simulated the schematics or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and what has run
   * - R1
     - An NMOS StrongARM on the IF outputs (1.0 V common mode at tt, 1.19 V at ff) has a pre-latch gain near 1, so its latch mismatch reaches the input undivided (3 to 5 mV sigma at ff). The worst of 20 seeds then exceeds 8 mV, and each strobe pulls a common-mode dip from the IF nodes.
     - high
     - A weak-inversion preamplifier with a gain of 10 or more and input devices of at least 100 um2 sits ahead of the StrongARM, powered only while busy. Comparator offset budget 0.6 mV sigma at each corner's IF common mode.
     - Comparator bench at each corner's IF common mode (input offset, decision time at 0.1 mV, kick). Run at tt, ss and ff on the schematic at nominal matching, and over 20 seeds (make blocks-mc): the offset sigma was 0.75, 0.70 and 1.15 mV, over the 0.6 mV budget. Mismatch on one device group at a time (make comparator-groups) found the input pair at 0.60 mV everywhere and the StrongARM's cross-coupled pairs and inputs at ff; resized, the sigma is 0.46, 0.45 and 0.57 mV over 20 seeds at the reference core's common mode, within the budget at every corner but close to it at ff.
   * - R2
     - A signed offset or a negative supply current meets a lone maximum by its sign alone, so half the seeds of a trimmed offset fail and ngspice's supply current reads negative.
     - high
     - Offsets, errors and currents are printed as magnitudes.
     - Measurement tests: offsets of +2 mV and -2 mV both print 2.0, and a supply current of either sign prints its magnitude. Run in CI.
   * - R3
     - With the quad held, the input pair's offset appears as DC (about 8 mV sigma at ss). A search started before the LO runs nulls that DC and leaves up to 18 mV behind once the LO starts.
     - high
     - cal_sar reads lop through a kit buffer and a synchroniser, starts the search only after 4 LO periods, and restarts with done low when the LO stops for 4 us.
     - Logic bench in CI (cal_sar in Icarus under d_cosim against the Verilog-A model at tt): with no LO, done stays low for 96 us; with the LO 10 us late, done rises 52.0 us after en with the ideal code; with the LO stopped after done, done falls 4.69 us after its last edge and the search runs again to the same code. A transistor run at ss with the LO 10 us late (make crossings, extracted core): the offset after calibration is 0.11 mV, and done rises 52.19 us after en, listed as pending (late_lo).
   * - R4
     - Opposite strobes see opposite ripple, so the count is exactly 8 of 16 for any DC offset inside the smallest sampled ripple. Reading a tie as negative leaves a one-sided residual of that band plus one step.
     - medium
     - A tie ends the search at the trial code, which lies within the sampled ripple of zero.
     - Logic bench in CI: 75 searches from -19.5 to +19.5 mV in 0.55 mV steps (under one LSB of 0.60 mV) with the worst tt seed's 10.17 mV ripple, each final code equal to the ideal one under the tie rule, and every tie within the sampled ripple of zero. make model-calibration repeats it in 0.1 mV steps (390 searches, worst residual 0.42 mV, none outside the tie band plus half a step). The offset rows of the mixer bench over 20 seeds at each corner.
   * - R5
     - Separate offset and mixer runs over the same span would take about 27 min of the CI budget for offsets alone.
     - medium
     - One mixer run of about 64 us serves every row, with the untrimmed offset taken inside the first wait. Its single-thread time is held to 3 min.
     - Timed mixer run at ss on one thread, and the wall time of the whole CI on 8 cores, both in the design notes.
   * - R6
     - About 22 flip-flops at 16/3 MHz draw 3 to 4 uA after done, against a 0.5 uA line, and the co-simulated logic draws nothing, so the simulated supply reads low.
     - medium
     - done gates the sequencer's clock through a clock-gate cell. Only the LO watchdog stays on the free clock. The flow's power estimate is to be reported beside the simulated supply.
     - The reset test in CI checks that none of the 26 sequencer flip-flops toggles after done and that the gated clock stops: 0. The stock flow's power report of the routed layout at the typical library gives 3.99 uA after done in the CI run, 3.0 uW of it in the watchdog's eight flops on the free clock, over the 0.5 uA line and listed as pending (clock_current). The supply row holds with it added.
   * - R7
     - A configuration of kind analog cannot include the locked limits of kind models, so the drawn core's DRC, LVS and row would have nowhere to run.
     - medium
     - A second locked limits file of kind analog, with the three corners and the core's row, before layout starts.
     - signoff/gilbert_core.toml includes the project's copy of the locked analog limits and passes DRC, LVS and core_conversion_gain at tt, ss and ff on the extracted core.
   * - R8
     - The outputs start at the held-state offset and settle with a 0.72 us time constant, so an untrimmed average over the first 4 us reads 5 mV high. A spectrum window starting at carrier switch-on puts -30 dB in the 1 MHz bin with no LO leakage at all.
     - medium
     - The untrimmed window starts 7 us after t = 0, and the spectrum window starts 4 us after the carrier is switched on.
     - Measurement tests: a tone switched on 4 us before the window through a 0.71 us pole leaves the 1 MHz bin below -70 dB, and one switched on inside the window does not. Run in CI. The mixer bench prints the untrimmed offset over two windows of three LO periods inside the first wait, 0.5 and 3.5 us after en, with en 3 us after the start: in the CI run with the power-down they differ by at most 0.076, 0.192 and 0.052 mV at tt, ss and ff over 21 runs each, the largest on ss seed 13 (6.35 mV), where about 0.2 mV of the held state's decay is left at the early window and en's rise moves the offset for about 2.5 us; the later window, which untrimmed_mv reports, starts 6.5 us after the operating point with under 0.01 mV left.
   * - R9
     - In weak inversion the source transconductance is n times gm, and gm/ID at a real inversion level is about 0.92 of the weak-inversion limit. Sizing without both leaves under 1 dB of margin at ff.
     - medium
     - Sizes come from simulated gm/ID tables at the real inversion level, with the slope factor in the degeneration term, and the typical gain target is 14.5 dB.
     - Conversion gain of the mixer bench at every corner in the sign-off run. The core bench at ff with the supply at 1.08 V gave 10.04 dB. make crossings gives 9.95 dB for the mixer at ff, 85 C, 1.08 V with bcs passives on the extracted core.
   * - R10
     - One extra inverter for lon makes lop and lon cross high on one edge and low on the next, which opens a gap with all four quad devices off on every other edge.
     - medium
     - The LO buffer splits the LO through two paths of equal delay.
     - LO buffer bench (both crossing levels and the skew). Run at tt, ss and ff on the schematic, and over 20 seeds with the buffer resized for its real load: both edges cross between 0.71 and 0.80 vdd.
   * - R11
     - A PMOS source raises the node that it feeds, so keeping a bit on a positive vote converges only when a set bit steers into ifn.
     - medium
     - A set bit steers its current into ifn, and a cleared bit into ifp.
     - DAC bench (sign and step of each bit). Run at tt, ss and ff on the schematic and over 20 seeds: every bit raises the current into ifn. Row dac_polarity holds every bit's sign in CI, and a planted fault with bit 3's outputs crossed fails it.
   * - R12
     - An IF pole of 220 kHz at ss loses 0.82 dB at 100 kHz, over the plan's own 0.8 dB line.
     - low
     - The pole is placed at 370 kHz at tt, and at least 230 kHz at ss.
     - AC run of gilbert_load with the 2 pF loads. Run at tt, ss and ff on the schematic: 379, 242 and 624 kHz, 0.68 dB of loss at 100 kHz at ss.
   * - S1
     - The specification asks for the latch-up rule LU.b and the wide-metal spacing rules to be measured by a script of the project's own, beside the kit's deck. The plan relies on the deck alone, so an N+ area 22 um from its nearest substrate tie, or a 0.5 um Metal2 line 0.21 um from its neighbour over a 5 um run, would ship unseen if the deck or its options missed either rule.
     - medium
     - A short script measures both rules on the drawn core and runs in CI beside the kit's deck, with one violating shape per rule as its test cases.
     - Answered by V6: a script of the project's own for LU.b, and the deck for the wide-metal rules, whose log lines the README cites.
   * - V1
     - 3 of 63 mixer runs (ss seed 17, ff seeds 10 and 14) stop with timestep too small about 1 ns into an LO edge, so offset_trimmed has no value. Each change of options or netlist moved the stall to other seeds.
     - high
     - The stalls sit where the LO buffer's input inverter switches, whose inner nodes held only minimum-device gates and switched in a few ps. They now carry estimated wire loads of 1 fF each, with gear integration of order 2 and the 5 ns largest step kept. Hysteresis on cal_sar's input bridges was tried and dropped.
     - Full sets of 63 mixer runs per netlist, recorded in the design notes: with gear alone, the first circuit's netlist completed 63 of 63 and the one with the comparator without memory 62 of 63 (ff seed 2), and ripple runs without logic stopped in 6 of 200. With the wire loads, the stalled seed completed, and the full sets on the schematic and on the extracted core (the CI run) are in the design notes. The first circuit's netlist has not been rerun with the wire loads.
   * - V2
     - Each strobe steps ifp - ifn by 0.3 to 1 mV, which the IF nodes (0.43 us) and the preamplifier outputs (0.17 us) remember across the 0.19 us between strobes. The memory opposes the last decision, the votes tie, and 18 of 57 calibrations end further from zero.
     - high
     - The StrongARM precharges as soon as it has decided (self-timed stop), so the decision-dependent charge leaves no remembered shift. Row comparator_memory holds kick_memory_mv under 0.03 mV at every corner.
     - comparator_kick bench (reltol 1e-6, vntol 1e-7) at tt, ss and ff on the schematic: 0.025, 0.002 and 0.082 mV before, 0.0009, 0.00001 and 0.0012 mV after, and at most 0.0016 mV over 20 seeds. Then the 60 mismatch runs, in the design notes.
   * - V3
     - With 16 strobes over three LO periods, opposite phases pair up and the count ties anywhere inside the ripple's sampled value nearest its mean, about +-1.1 mV at tt for a 14 mV ripple.
     - medium
     - The residual budget carries the tie band. Halving it needs twice the strobes or a quarter of the ripple.
     - The logic bench prints the tie band for the worst tt seed's ripple (10.17 mV peak to peak, tt seed 7 of the CI run on the extracted core): 0.19 mV in the model, sampled at the falling clock edge. The model's ripple is a square wave through the IF pole, whose LO fundamental is 4.31 mV against 5.47 mV on the transistors, and the transistor comparator strobes half a clock earlier, so this is not the circuit's band. The circuit's band is bounded by the ripple's slope times T/32, about 1.1 mV at tt, and is carried by the residual budget.
   * - V4
     - Under mismatch the IF outputs carry 5 to 14 mV peak to peak at the LO rate, whose source was not known, and it sets the worst-seed LO rejection.
     - medium
     - The input pair carries 94% of the ripple's variance, then the quad, bleed and degeneration. A pair of four times the area halves the worst ripple but costs 9 to 17 mV of the pair's least drain headroom, so it was not applied.
     - Ripple bench with mismatch on one group at a time, 20 seeds at tt on the schematic, and the larger pair on a copy.
   * - V5
     - make test fails in a fresh shell with no pytest, and make sim relies on an installed numpy.
     - medium
     - make builds build/venv from the pinned requirements.txt for every target that runs Python, and .ci/run calls make test.
     - make test and make sim in a clean clone with an empty HOME and a bare PATH (both pass, make sim in 2 min 46 s at tt), and every CI run.
   * - V6
     - The kit's LU.b flags an N+ polygon only when no part of it lies within 20 um of a tie, so a strip tied at its ends passes with its middle 34 um away.
     - high
     - layout/lu_b.py measures every part of the N+ area and stands in for the deck on that rule, with a pending row that starts with 'tool:'. The deck measures the wide-metal rules as the specification words them, so no script of the project's own does.
     - make lu_b on the drawn core in CI. Its tests flag a strip tied only at its ends and an area 22 um from any tie. The layout fault (no substrate ties) is caught by the deck's LU.b and by the script.
   * - V7
     - The residual includes the comparator's offset, so seeds that start closer to zero than that offset end further from it even with no memory. "No seed ends worse" cannot hold.
     - medium
     - The calibration is judged by its residual: every seed within the budget, and every seed that starts outside it ends inside. The count of seeds that end further from zero is compared with what the comparator's offset explains.
     - The 60 mismatch runs with the comparator without memory, and the comparator's offset over 20 seeds, in the design notes.
   * - V8
     - The fast, hot, low-supply crossing (R9's case) was dropped from the crossing list.
     - medium
     - make crossings runs ff at 85 C and 1.08 V with bcs and with wcs passives, ss at -40 C and 1.08 V with bcs, ss at 85 C and 1.08 V with wcs, and the mixer at ss with the LO 10 us late.
     - make crossings on the schematic, and on the extracted core of the signed-off netlist: every row met, least gain 9.95 dB, least pair headroom 0.091 V. The comparator, kick, DAC and LO buffer benches also ran at the four crossings, every comparator decision right within 2.12 ns. The late LO gives done 52.19 us after en, listed as pending.
   * - V9
     - The CI budget was set bench by bench, and the added benches and a second configuration run after the first bring CI past 30 min.
     - medium
     - The budget is set for the whole, and the analog configuration runs beside the models configuration in .ci/run.
     - One ss mixer run on the extracted core takes 216 s of one thread, over its 2 min, and stands in the pending list. The whole CI on a clean clone with all four planted faults (model, logic and DAC faults in the models configuration, the layout fault in the analog one), the model, logic and flow benches, and the lock compared took 2044 and 1988 s on 8 cores in two runs, over the 30 min aim (mixer_time in the pending list). The model bench takes about 13 s a corner, the logic bench under 45 s and the flow about 2 min, so the 63 mixer runs set the time.
   * - V10
     - A dummy with only its gate tied is an extra device to LVS. A circuit fault that the model's fit follows leaves model_agreement met.
     - medium
     - Every dummy has gate, source and drain on its bulk rail. The model-moving fault is to be caught by a project row on the model's own gain.
     - LVS of the drawn core matches with the dummies dropped (signoff run of the analog configuration). The planted IF capacitor ten times too large moves model and transistors together (gain error at most 0.15 dB) and fails the project row model_gain at tt and ff (7.75 and 6.67 dB on the model), in the fault run of the models configuration.
   * - W1
     - The logic bench types in r_load, c_if, i_lsb and the DAC's sign from older schematic runs, while the model bench of the same run fits other values, and its ripple check compares the model with the target it was scaled to, so it cannot fail.
     - high
     - The logic bench runs its block decks at tt itself, fits the model from them, and sweeps the ripple from none to 1.5 times a named seed's, with a ripple margin row.
     - The logic bench of the CI run (``signoff run signoff/gopmix.toml``, model fitted from the extracted core and the other cells' schematics at tt) fits r_load 48.09 kOhm, c_if 3.300 pF, i_lsb 5.989 nA and a DAC sign of +1 from its own block runs, and i_ripple 0.207 uA from mismatch seed 7 (10.84 mV peak to peak on the transistors). Its cases at 0, 0.5, 1 and 1.5 times that ripple give no failure, and ripple_margin is 6.73 against its row of 1.5. The planted DAC steering slip stops the bench's fit of the DAC, a second fault entry against logic_bench in the same run.
   * - W2
     - The LO watchdog's eight flip-flops stay on the free clock after done and draw 3.99 uA, so the clock gate saves almost nothing.
     - high
     - The watchdog runs only while searching, and a project row holds the logic's current after done at 0.5 uA from the flow's power report.
     - The watchdog is on the gated clock, whose enable is not done alone, so an LO lost after done changes nothing. The flow bench (``signoff sim signoff/gopmix.toml flow``, routed layout, typical library, vectorless with the gate's enable low) gives 0.162 uW (0.135 uA) after done, and the project row logic_current_after_done (at most 0.5 uA) holds it in CI. The reset test holds all 34 flops to no toggle after done. The power-down's part comes with the power-down.
   * - W3
     - The comparator, trim DAC, bias, load and LO buffer carry no wire capacitance on their internal nets, nor do lop and lon between the LO buffer and the core.
     - medium
     - Every internal net of an undrawn block and every wire between blocks carries 0.15 fF per um of its estimated length, at least 1 fF.
     - Rerun of the mixer at tt, ss and ff on the extracted core with the new loads (gain within 0.01 dB, supply within 0.03 uA, no stop), of the DAC, LO buffer, load and supply benches, and of the comparator and kick benches with the comparator's own loads, in the design notes. The 63 mixer runs of the CI run carry every load.
   * - W4
     - The comparator's preamplifier takes its load gates from the resistive midpoint of its own outputs, a common-mode loop that had no stability row.
     - medium
     - A locked row, comparator_stability, holds the loop's phase margin at 45 degrees or more at every corner.
     - The comparator_loop bench opens the loop at the load gates with a voltage and a current injection, and checks the margin against the closed loop's poles. In CI at every corner: 74.0, 79.2 and 68.4 degrees at tt, ss and ff on the resized comparator. The planted fault of loads ten times too long (43.0 and 38.2 degrees at tt and ff) is caught by the row.
   * - W5
     - The fitted model has no ripple or offset current, so its LO and carrier feedthrough records are solver residue.
     - medium
     - Both currents are fitted to a named transistor seed, or the records are dropped.
     - The LO and carrier records are dropped from make model-records, the records file and the datasheet, which says that feedthrough is taken from the transistor runs (lo_rejection rows). The model's i_ripple is fitted only inside the logic bench, where the ripple matters to the vote. Run: make model-records at tt, ss and ff on the decks as files, in the design notes.
   * - W6
     - With the LO 10 us late, done rises 52.19 us after en, because the wait restarts when the LO appears, and the CI row counts clocks that no case stretches.
     - medium
     - The wait counts clocks and LO periods in parallel, and each bit settles for a time scaled to its trial step.
     - cal_sar counts its 32 clocks from en beside 4 LO rises, and settles each bit for 4, 16, 13, 11, 8 and 6 clocks; a bit's vote also ends once 9 decisions agree. The logic bench's late-LO case prints late_lo_cal_time_us (39.81 us against the model at tt, the logic bench run by hand), a project row of at most 50 us in CI. A transistor run at ss on the extracted core with the LO 10 us late (``make crossings``, bench mixer_late_lo) gives done 34.75 us after en and 0.117 mV after calibration on the netlist signed off. The 60 mismatch runs of the CI run give the offsets before and after calibration per corner, in the design notes.
   * - W7
     - The comparator, kick, DAC and LO buffer benches take the IF common mode and the load from the supply alone, so at the fast, hot, 1.08 V crossing they run at the ss operating point.
     - low
     - Each block bench takes its operating point from a reference instance of the core in its own deck.
     - The block benches with the reference core at the sign-off corners (1.0018, 0.8041 and 1.1857 V) and at the four crossings of make crossings, in the design notes.
   * - W8
     - The comparator's offset sigma is 0.75, 0.70 and 1.15 mV at tt, ss and ff, over its 0.6 mV budget.
     - medium
     - Mismatch on one device group at a time (make comparator-groups) found the input pair at 0.60 mV at every corner and the StrongARM's cross-coupled pairs and inputs at ff. The preamplifier runs at twice the current with a pair of 312 um2 and loads of 320 um2, and the StrongARM's inputs and cross-coupled pairs are larger.
     - make blocks-mc over 20 seeds on the schematic at the reference core's common mode: 0.46, 0.45 and 0.57 mV sigma at tt, ss and ff, within the budget, with the kick memory at most 0.0031 mV over the same seeds. The 60 mismatch runs of the mixer in the CI run give the offsets before and after calibration, in the design notes.
   * - W9
     - At code 100000 and nominal matching the differential output stays within one step of zero through a power-down, so a wake-up bench at nominal matching cannot fail on it.
     - high
     - The wake-up is measured in the mixer bench on every corner and seed, against that run's own trimmed value.
     - The mixer bench holds pd high for 5 us after its trimmed window and prints wake_time_us, from pd falling until ifp - ifn, averaged over each LO period, stays within 0.3 mV of the run's own trimmed value and the common mode within 5 mV, up to 10 us after pd falls; the rows wake_time (nominal) and wake_time_seeds (20 seeds a corner) hold it to 10 us. CI run with the power-down (extracted core): 3.14, 3.36 and 3.02 us at tt, ss and ff at nominal matching, and at most 3.52, 4.32 and 3.06 us over the seeds; the slowest, ss seed 16, is set by its differential output, which swings by about 4 mV while vtail is up and vbp is not. Measurement tests cover a known exponential settling under LO ripple, each criterion setting the time, and a wake-up that never settles.
   * - W10
     - A bench current from a PMOS mirror whose input branch sits on the bench's supply counts the bench current twice and reads 1 uA in power-down.
     - medium
     - The mirror's output device sits on the bench's supply and its input branch on a source of its own.
     - Built in the two mixer decks, the only benches that drive pd, where the ideal source also stopped tt seed 16 at an LO edge (see W14). In power-down the bias cell opens the ibias pin, so the mirror's output carries only the pin's leakage: the mixer bench's powerdown_ua reads 0.0086, 0.000095 and 0.463 uA at tt, ss and ff at nominal matching and 0.0079 to 0.0092 uA over the tt seeds (CI run with the power-down, extracted core), and the supply figure after the wake-up is 18.53 uA at tt, as before.
   * - W11
     - The I/Q pair had no power-down for its divider, doubles the bias cell's wake-up slews, and its seeded calibrations would not fit the CI budget.
     - high
     - pd stops the divider's input, the bias gets a wake-up boost or one cell per path, and the corner runs hold the codes.
     - Not built yet. It comes with the I/Q pair.
   * - W12
     - The logic bench's cases expected 224 clocks and a new search after an LO lost after done, which the new timing and watchdog contradict.
     - medium
     - The cases follow the new sequence and add power-down.
     - The logic bench's cases check the new counts (a wait of 32 clocks, each bit's settling, windows of 9 to 16 strobes that end where the vote rule ends them on the decisions read), an LO lost during the search (code back at 100000, the search again once the LO returns) and after done (nothing changes), and the late LO's enable-to-done time. Run by hand at tt with failures = 0, and in CI. The power-down cases come with the power-down.
   * - W13
     - Figures copied by hand into the README disagree with the results table, and the datasheet names a removed clock buffer.
     - low
     - The README's results table is written by the datasheet's generator from the same results file.
     - make datasheet writes the README's results between two generated markers and the datasheet from doc/results, with the clock pin and the reset test's netlist corrected and the register map removed. Measurement tests check that both print the same strings for every row and that missing markers stop the generator. make datasheet on the results of the CI run, run twice, leaves no difference.
   * - W14
     - Mixer runs of seeds and input waveforms that CI does not run still stop at LO edges, 1.4 ns into a falling edge, so the cause of V1 was never found.
     - high
     - The cause is to be found in the circuit or the deck, and the datasheet is to state the input waveforms' tolerances, with the mixer run at their edges.
     - One such stop (tt seed 16, node ibias, 1.4 ns into a falling LO edge) appeared in CI on the repaired netlist and went away with the PMOS mirror of W10 in place of the ideal bench current. The second seed draw and the runs at the edges of the input waveforms come with the power-down, with the mixer's run time. On the reshaped calibration's first CI run, tt seed 17 stopped the same way at 37.5014 us, 1.4 ns into a falling LO edge, where the failed step spans the flip of the LO buffer's keeper pair; the same deck runs through with itl4=1000, so Newton does not recover from that step. The keeper is removed (the buffer's skew halves), and the next CI run completed all 63 runs. That is one stop and its mechanism: the second seed draw and the input tolerances still test the rest.
   * - X1
     - The mixer run's time goes to edges that change no state, and the run sets a CI of 55 to 79 min.
     - high
     - Find where the time goes by phase and by event with ngspice's counts, mend it in the circuit's own edges and events and the bench's timeline without removing a real edge or loosening a tolerance, and shorten the calibration.
     - ``make mixer-counts CORNER=ss`` (``measure/time_split.py``) splits one ss run on the extracted core by phase and by event, recorded in the design notes before and after each of three attempts: the reshaped calibration, the bench's sources and bridges (not kept), and votes that end at 9 agreeing decisions. The run went from 275,709 to 200,622 iterations (one ss run alone: 260.8 s against 390.9 s for the first sequence the same day, against 2 min). The whole CI took 2707 s on 8 cores (3281 s before), over the 30 min aim. With the power-down and the timeline placed from done, the ss run takes 216,549 iterations, 7% over the run before it (222,400 with the plan's spans), and the whole CI took 3763 s, its 63 mixer runs 250 to 566 s each (median 430 s) with 8 side by side, and 2790 s (165 to 383 s, median 292 s) in a second run of the same circuit later the same day. On the same quiet machine the first 8 us of the ss run took 22.6 s with the power-down and 19.7 s without it for the same iterations, so the eleven added devices cost about 15% per iteration, and the rest of the rise is the machine's speed that day. mixer_time stays in the pending list with these figures.
   * - X2
     - The event-ordering warnings of the logic's co-simulation lie where an LO edge meets a falling clock edge.
     - high
     - Find the cause in the logic's interface, its bridges or the circuit, and keep the coincidence in the benches.
     - Not built yet. It comes with the runs on any seed and allowed input.
   * - X3
     - The model's IF nodes lack the comparator's and the DAC's loading.
     - medium
     - The block runs and the transistor reference carry the comparator and the DAC on the IF nodes.
     - Not built yet. It comes with the runs on any seed and allowed input.
   * - Y1
     - Drawn as the schematic stands, the DAC's stacks of eight series devices per unit and the comparator's fingers would take the mixer from 251 to about 744 MOS, about three times the cost per iteration, and CI past 120 min.
     - high
     - A device budget of at most 320 MOS instances for the whole mixer on its drawn leaves, each DAC unit one device, wide devices with as few fingers as matching allows, and the ss run's iterations recorded before and after each leaf is drawn.
     - Not built yet. It comes with the drawn leaves.
   * - Y2
     - The power-down current left out the logic's clock: with the chip's clock running in power-down and stopped only at the clock gate, the routed cal_sar still draws about 0.135 uA in its clock gate's pin and the free clock's buffers, over the IP's 0.1 uA, while the co-simulated logic draws nothing.
     - high
     - pd stops clk at cal_sar's input in one kit gate that is the clk pin's only load, ahead of the clock gate and every clock buffer. The analog blocks' power-down current (mixer bench, at most 0.08 uA) and the logic's (flow bench, at most 0.02 uA) are two rows.
     - rtl/clock_stop.sv stops clk with one sg13g2_and2_1 (pd inverted by an sg13g2_inv_1), and the flow bench fails unless the clk port drives that gate alone and the gate drives the clock gate alone. The reset test clocks no flip-flop in power-downs with en low, after done and during a search with clk running at the pin; the planted fault that feeds the clock gate from clk is caught by logic_reset. The mixer bench gives 0.0086 uA for the analog blocks at tt (powerdown_current, met). The flow's power report in the pd state holds no switching power, only leakage: 0.0365 uA for the routed cal_sar after three recorded attempts (the and2 on the stock settings 0.0431 uA, an nor2b 0.1139 uA, the and2 with area-oriented synthesis 0.0365 uA), over the logic's 0.02 uA, because its 34 flip-flops alone leak 0.0141 uA; logic_current_powerdown stands in the pending list. The whole IP draws about 0.045 uA in power-down at tt.
   * - Y3
     - Two cal_sar instances in one ngspice run share the d_cosim shim's record of the outputs, so each hides the other's output changes and the pair's done never rises.
     - high
     - One SystemVerilog top, cal_sar_pair, with both instances as one d_cosim instance.
     - Not built yet. It comes with the I/Q pair.
   * - Y4
     - A divider that holds its state through a power-down comes back shifted by a quarter period for every lo4 rise that it missed, so I can become Q after a pd whose length is no multiple of four lo4 periods.
     - medium
     - pd resets the divider, the first lo4 rise after pd falls starts the I phase, and the datasheet states that rule.
     - Not built yet. It comes with the I/Q pair.
   * - Y5
     - A supply row of 40 uA for the I/Q pair eases the IP's 36 uA, and a bias cell per path would add about 2 uA over it.
     - medium
     - The pair is held to 36 uA at tt with one bias cell, any static current of a wake-up boost included.
     - Not built yet. It comes with the I/Q pair.
