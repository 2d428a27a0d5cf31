# Gopmix

Gopmix is a micropower double-balanced Gilbert-cell downconversion mixer for an impedance-sensor chip on IHP SG13G2. It mixes a 1.1 MHz sensor carrier with a 1 MHz LO down to a 100 kHz IF, with at least 8 dB of conversion gain in 36 uA. A start-up calibration nulls the output offset with a 6-bit trim DAC, while the LO runs and the carrier is muted.

The input pair runs in weak inversion with rhigh degeneration. A quad driven rail to rail commutates its current into two rhigh loads, and a cap_cmim across the loads sets the IF pole near 380 kHz. The quad's cross-coupled drains cancel the LO and the carrier at the output. PMOS bleed sources at the quad's source nodes carry part of the pair current, so the loads can be large without running out of headroom at the cold corner.

```
 ibias --> bias --vtail, vbp-----------------+
                                             v
 rfp, rfn --10 kOhm each--> gilbert_core --ifp, ifn--> gilbert_load --> ifp, ifn (2 pF each)
                              ^                           ^       |
 lo --> lo_buffer --lop, lon--+          trim_dac --------+       +--> comparator <-- strobe, busy
                              |             ^ trim[5:0]                   | decision
 clk, en --> cal_sar <-- lop -+-------------+-----------------------------+--> done
```

Every analog block is a hand-written SPICE subcircuit of sg13_lv devices and the kit's rhigh and cap_cmim, sized in Python from simulated gm/ID tables. The calibration logic is synthesisable SystemVerilog, co-simulated in ngspice through d_cosim and Verilator. Its outputs reach the analog blocks through kit buffer cells.

## Results

All figures in this table come from one run of `bash .ci/run` on a clean clone of the revision with the resized comparator and the wire loads of every undrawn block (the sign-off of `signoff/gopmix.toml` and of `signoff/gilbert_core.toml`, both SIGNOFF PASS, 3163 s on 8 cores), copied into `doc/results/signoff.csv` by `make results`. [The datasheet](doc/datasheet.md) holds the pins, the operating conditions, every row per corner, the current by block, the model's records and the plots, made by `make datasheet` from the same file. The whole mixer is simulated in ngspice with the calibration logic running, with gilbert_core from its extracted layout (capacitance only) and every other block from its schematic. signoff labels such mixed figures "on the schematic", because not every block is drawn. The mixer bench is `benches/mixer.sp`, with its 1 uA bench current from a PMOS mirror, and the noise bench `benches/noise.sp`. Mismatch rows use 20 fixed seeds (1 to 20 of the tool's draw) at each corner, and all 63 mixer runs completed. Corners are tt (1.20 V, 27 C, typical passives), ss (1.08 V, -40 C, rhigh and cap_cmim wcs) and ff (1.32 V, 85 C, bcs).

| Figure (row) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Conversion gain, calibrated (function_tt, conversion_gain) | at least 8 dB | 14.76 dB | 18.62 dB | 10.51 dB | met, extracted core |
| Output offset after calibration, worst seed (offset_trimmed) | at most 8 mV | 1.26 mV | 0.963 mV | 0.926 mV | met, extracted core |
| Output offset after calibration, stretch (offset_trimmed_3mv) | at most 3 mV | 1.26 mV | 0.963 mV | 0.926 mV | stretch, met |
| Output offset before calibration, worst seed (offset_untrimmed) | reported | 3.56 mV | 5.06 mV | 2.27 mV | reported |
| Enable to settled trim code (calibration_time) | at most 50 us | 41.88 us | 41.88 us | 41.88 us | met, extracted core |
| LO component below the IF tone, nominal matching (lo_rejection) | at least 30 dB | 88.8 dB | 85.6 dB | 83.7 dB | met, extracted core |
| LO component below the IF tone, worst seed (lo_rejection_mismatch) | reported | 28.1 dB | 30.9 dB | 25.1 dB | reported |
| Input-referred noise at 100 kHz, .noise estimate (input_noise) | at most 80 nV/rtHz | 23.4 | 20.2 | 26.1 | met, extracted core |
| Supply current (supply_current) | at most 36 uA at tt | 18.55 uA | 17.14 uA | 19.80 uA | met, extracted core (tt) |
| Comparator preamplifier's common-mode loop, phase margin (comparator_stability) | at least 45 deg | 74.0 deg | 79.2 deg | 68.4 deg | met on the schematic |
| Model gain against transistors, magnitude (model_agreement) | at most 1 dB | 0.032 dB | 0.130 dB | 0.002 dB | met, model against extracted core |
| Model conversion gain (model_gain, the project's own) | at least 8 dB | 14.69 dB | 18.50 dB | 10.55 dB | met, model |
| Failed checks of the logic bench (logic_bench) | 0 | 0 | | | met, RTL in Icarus against the model at tt |
| Unknown outputs after reset, sequencer toggles after done (logic_reset) | 0 | 0 | | | met, RTL in Icarus |
| Routing violations, stock flow (flow_routing) | 0 | 0 | | | met, routed layout |
| Worst setup / hold slack, slow and fast libraries, 5% derate (flow_setup_slack, flow_hold_slack) | at least 0 ns | 17.10 / 0.106 ns | | | met, routed layout |
| Comparator kick memory (comparator_memory, the project's own) | at most 0.03 mV | 0.00095 mV | 0.00077 mV | 0.0011 mV | met on the schematic |
| Sign of every trim DAC bit (dac_polarity, the project's own) | at least 1 | 1 | 1 | 1 | met on the schematic |
| Core conversion gain (core_conversion_gain, analog configuration) | at least 8 dB | 14.72 dB | 18.63 dB | 10.55 dB | met, extracted core |

The nominal figures come from the runs at each corner without mismatch, the seed figures from the 20 mismatch runs at each corner. Over the 60 seeds the offset is 0.22 to 5.06 mV before calibration and at most 1.26 mV after it (mean 0.40 mV), and 6 seeds end further from zero than they started, each by less than one step of the trim DAC, against 6.8 expected from the comparator's own offset (0.46, 0.45 and 0.57 mV sigma at tt, ss and ff over 20 seeds, `make blocks-mc`), which the calibration leaves in the residual by design. The supply figures at ss and ff are printed by the bench and only the typical one is a row of the specification. Input-referred noise is an estimate from .noise with the quad held in each LO state, because ngspice has no periodic noise analysis. The noise bench, like the mixer bench, simulates the extracted core. The supply figure does not include the calibration logic, which draws nothing in the co-simulation. The stock flow's power report of the routed cal_sar gives 3.99 uA after done at the typical library, so the whole draws about 22.5 uA at tt (18.55 + 3.99 uA). That is over the plan's 0.5 uA line for the logic, because the LO watchdog's eight flip-flops stay on the free clock (pending as clock_current).

The extracted core changes the mixer's figures as below, on the netlist before the comparator was resized and the undrawn blocks got their wire loads (the extracted column is that netlist's CI run). The schematic figures come from `signoff sim signoff/gopmix.toml mixer --corner C --samples 20` with the gilbert_core layout key removed, on the same circuit (an earlier revision of the logic, whose behaviour is unchanged). The extraction splits each multi-finger device into its fingers, each with its own mismatch draw, so the seeds draw differently and the seed figures compare as spreads, not seed by seed.

| Figure | Schematic tt / ss / ff | Extracted tt / ss / ff |
|---|---|---|
| Conversion gain, nominal | 14.71 / 18.64 / 10.42 dB | 14.70 / 18.62 / 10.42 dB |
| LO component below the IF tone, nominal | 113.9 / 84.3 / 127.9 dB | 88.0 / 88.0 / 83.1 dB |
| LO component below the IF tone, worst seed | 25.3 / 28.3 / 22.3 dB | 27.9 / 30.7 / 24.9 dB |
| Offset before calibration, nominal | 0.28 / 0.32 / 0.18 mV | 0.44 / 0.52 / 0.29 mV |
| Offset before calibration, worst seed | 3.47 / 5.01 / 2.17 mV | 3.60 / 5.14 / 2.29 mV |
| Offset after calibration, worst seed | 2.16 / 1.99 / 3.35 mV | 1.24 / 1.61 / 2.19 mV |

The gain moves by 0.02 dB at most. The layout's unequal coupling from lop and lon to ifp and ifn (0.06 to 0.14 fF) sets the nominal LO rejection, which on the symmetric schematic is limited only by numerical noise. In the schematic set, ff seed 17 stopped at an LO edge, so its ff seed figures hold 19 seeds (see the design notes).

![Differential output over the whole mixer run](doc/figures/mixer_transient.png)

![Spectrum of the IF output over the coherent window](doc/figures/mixer_spectrum.png)

The plots are made by `make plots` from the mixer run at tt of the same sign-off run. Shaded are the untrimmed window, the trimmed window and the 10 us window coherent with 100 kHz, 1 MHz and 1.1 MHz.

The model bench fits the Verilog-A model from block runs at each corner and compares it with the transistors (bias, extracted core, load, LO buffer) over the same window, as below (`make model CORNER=c`, figure from `make model-plots`).

![Model against the extracted core](doc/figures/model_agreement.png)

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| bias | vdd vss ibias vtail vbp | NMOS diode on the 1 uA bench current (vtail), PMOS reference (vbp) |
| gilbert_core | vdd vss rfp rfn lop lon vtail vbp ifp ifn | 16 uA tail, rhigh degeneration, weak-inversion input pair, quad, PMOS bleed; drawn (`layout/gilbert_core.py`) |
| gilbert_load | vdd vss ifp ifn | 48 kOhm rhigh loads, 3.35 pF cap_cmim across the outputs |
| lo_buffer | vdd vss lo lop lon | splitter with two paths of equal delay for about 26 fF per output (the wire to the core's pins and the quad's gates), crossing near 0.77 vdd on both edges |
| trim_dac | vdd vss vbp t0 t1 t2 t3 t4 t5 ifp ifn | binary PMOS unit sources of 6.3 nA, a set bit steers into ifn |
| comparator | vdd vss vtail busy inp inn strobe decision | weak-inversion preamplifier (6 uA, on while busy) with PMOS loads biased from the midpoint of their drains, self-timed StrongARM latch that precharges once decided, NAND latch |
| cal_sar | clk en lo_sense decision trim[5:0] strobe busy done | successive approximation with 16-strobe majority votes, clock gated by done |
| gopmix | vdd vss ibias rfp rfn lo clk en ifp ifn done | top level, connects the blocks with estimated loads for the wiring between blocks |

The subcircuits are in `cells/`, the layout script of the core in `layout/`, the logic in `rtl/`, the measurement code of the benches (FFT, posts, plots) in `measure/`, the sizing scripts in `sizing/` and the benches in `benches/`. The calibration sequence, the register map and the design failures met on the way are in `doc/design_notes.rst`. The review of the plan and the run that covers each finding are in `doc/design_review.rst`.

## Calibration

While en is low the code is held at 100000. After en rises, cal_sar waits 32 clocks of the 16/3 MHz clock and for 4 LO periods seen through a synchroniser. Each of the six bits then gets 16 clocks of settling and 16 strobes, whose phases fall evenly over three LO periods. More than 8 decisions that read 1 keep the bit set, fewer clear it, and exactly 8 ends the search at the trial code. done rises at most 224 clocks (42 us) after en when the LO runs at en, and the sequencer's clock is then gated. A late LO delays done by its lateness, because the wait starts again when the LO appears, so the 50 us from en holds only for an LO that starts within about 7.8 us of en. If the LO stops for 4 us, done falls and the search runs again once the LO returns.

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog 13, OpenVAF, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with its venv module, and `signoff`, the sign-off tool of the workplace. Only a verdict of SIGNOFF PASS, the last line that `signoff run` prints, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh clone, `make test` and `make sim` do all the set-up: the first target that runs Python builds `build/venv` from the pinned `requirements.txt` (numpy, pytest, matplotlib), and every target runs its Python from there.

| Command | Does |
|---|---|
| `make venv` | the pinned Python environment in `build/venv` (made by every target that needs it) |
| `make test` | the tests of the measurement code |
| `make sim CORNER=ss` | the whole mixer at one corner (tt by default): calibration, then the FFT of the IF output |
| `make mc SEEDS=20` | the mixer over fixed mismatch seeds, with the offset before and after calibration |
| `make noise CORNER=tt` | the input-referred noise estimate |
| `make benches CORNER=tt` | the design benches of the blocks |
| `make gmid`, `make sizes` | the gm/ID tables and the sizes that they give |
| `make cosim` | the Verilator library of cal_sar for d_cosim |
| `make plots` | the two figures above, from the last sign-off run at tt |
| `make layout` | draws the Gilbert core into `build/gds/gilbert_core.gds` (not committed) |
| `make lu_b` | the project's own LU.b check on the drawn core |
| `make extract CORNER=tt` | extracts the core, then reruns the core and mixer benches on it at one corner |
| `make blocks-mc` | the comparator, kick, trim DAC and LO buffer benches over 20 seeds at tt, ss and ff |
| `make comparator-groups` | the comparator's offset with mismatch on one device group at a time, over 20 seeds at tt, ss and ff (`groups/comparator_groups.toml`, not run by CI) |
| `make crossings` | the mixer, noise and core benches at the crossings outside the three corners, and a late LO (`crossings/crossings.toml`, not run by CI) |
| `make osdi` | the Verilog-A model `veriloga/gopmix.va`, compiled by OpenVAF into `build/veriloga/gopmix.osdi` |
| `make model CORNER=ss` | fits the model from that corner's block runs, then compares its conversion gain with the transistors (bias, extracted core, load, LO buffer) |
| `make model-records CORNER=tt` | from the model fitted afresh: gain against carrier amplitude to 1 dB compression, two-tone IIP3, a 1 ms spectrum of the IF output |
| `make model-plots` | the model's figures in `doc/figures`, from the records at tt, ss and ff |
| `make model-calibration` | the calibration over the whole trim range in 0.1 mV steps, cal_sar in Icarus against the model (about 4 min) |
| `make flow` | takes cal_sar through the stock OpenROAD flow of ihp-sg13g2 and prints its routing, slack and power after done |
| `make results SIGNOFF_BUILD=build/signoff` | copies the figures of the last `signoff run` into `doc/results/signoff.csv` |
| `make datasheet` | writes [the datasheet](doc/datasheet.md) from `doc/results/`; it stops if a figure that it needs is missing |

`bash .ci/run` installs the system packages it misses, builds the logic library and the Verilog-A model from source, runs `make test` (which builds `build/venv`), draws the core and runs `make lu_b`, then `signoff run` on every configuration in `signoff/` side by side, and prints the pending list. `signoff/gopmix.toml` (kind models) holds every row of the specification and simulates the extracted core. Its model bench fits the Verilog-A model at each corner, its comparator_loop bench opens the comparator preamplifier's common-mode loop at the load gates and prints its phase margin, its logic bench runs cal_sar in Icarus against the model with the reset test beside it, and its flow bench runs the stock OpenROAD flow on cal_sar. Five planted faults are rerun: bit 3 of the trim DAC crossed (caught by dac_polarity), the IF capacitor ten times too large (caught by model_gain), the comparator's PMOS loads ten times too long (caught by comparator_stability, the phase margin of the preamplifier's common-mode loop), the kept bit judged without the last strobe's vote (caught by logic_bench), and the core's substrate ties left out (caught by the analog configuration's DRC and by `make lu_b`). `signoff/gilbert_core.toml` (kind analog) holds the core alone, with DRC, LVS, extraction and core_conversion_gain at every corner.

## Layout rules of the project's own

The kit's DRC deck, as `signoff` runs it, flags LU.b only for an N+ polygon no part of which lies within 20 um of a p-tie, while the specification asks that every part does. `layout/lu_b.py` therefore measures it (N+ active outside the n-well, minus the p-ties grown by 20 um, must be empty), runs in CI on the drawn core, and stands in the pending list with a reason that starts with 'tool:'. Its tests flag a strip tied only at its two ends and an area 22 um from any tie.

The deck measures the wide-metal spacing as the specification words it, with the wide part found by shrinking and growing by half the width and the spacing checked over a parallel run, so the project has no script of its own for those rules. The core's DRC log of the analog sign-off run shows each of them executed, in `build/signoff/gilbert_core/drc/back.log` of the CI run above: "Executing rule M1.e" and "Executing rule M1.f" (lines 354 and 355), "Executing rule M2.e" (line 361) to "Executing rule M5.f" (line 380) for Metal2 to Metal5, and "Executing rule TM2.bR" (line 428). The deck's own LU.b shows as "Executing rule LU.b" in line 414 of `front.log` in the same folder.
