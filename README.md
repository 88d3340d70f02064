# tomtit-lane

tomtit-lane is the 10 GBd NRZ receive slice of one element of a parallel optical interconnect on IHP SG13G2. It takes the photocurrent of an 850 nm photodiode and delivers 1.25 Gb/s CMOS streams, ten CMOS 1:8 trees on one divider bring them to 156.25 MHz, and its logic trains the slice and assembles the 128-bit word at 78.125 MHz. The TIA core is drawn and the logic is placed and routed by the kit's stock OpenROAD flow; the other blocks are schematics. A high-pass filter after the TIA turns each transition into a pulse and a hysteresis latch restores NRZ, so a slow, diffusion-limited photodiode needs no linear equaliser. The analog path is npn13G2 CML at 2.5 V; bias, DACs and CMOS are sg13_lv at 1.2 V.

```
photocurrent -> pad_esd -> tia -> hpf -> la (offset DAC) -> hyst_latch (threshold DAC) -> 4 samplers (D0 D1 E0 E1)
bench I/Q 5 GHz -> pi, I core -> D samplers, div2 5->2.5 GHz -> div2 2.5->1.25 GHz -> demux14 x2
                -> pi, Q core -> E samplers -> 5 GHz flop on CKI -> 2.5 and 1.25 GHz flops of the data stream's phases
demux14 and edge retime -> 10 cml2cmos + cmos_dff at 1.25 GHz -> d[7:0], e[1:0], ck1g25
ck1g25 -> div8 -> ck625, ck312, ck156; 10 x tree18 -> din[79:0] at 156.25 MHz, launched on ck156 falling
lane_logic (RTL, clocked by ck156): offset calibration, threshold search, CDR -> off, thr, pi codes; 1:2 to the 128-bit word
```

## Commands

Each command sets up what it needs on a fresh machine (Debian packages where missing, then the Python packages into `.venv`).

| command | what it does |
|---|---|
| `make lane` | the lane bench at the typical corner: block simulations, the model, the logic trained on it in Icarus, then PRBS7 through the long photodiode on the transistor lane with the codes found; prints errors and bits compared |
| `make test` | the project's pytest suite |

`make layout` draws the TIA core into `build/layout/tia.gds` with KLayout and the kit's PCells, and `make layout-png` draws `doc/tia_layout.png` from it. `make flow` runs the logic through the stock OpenROAD flow into `build/flow`, `make flow-png` draws `doc/flow_layout.png` from its GDS, and `make din-delays` runs the tree bench at slow and fast and writes the din input delays that the flow's constraints read (`flow/din_delays.tcl`, a generated file). `make pi-steps` runs the interpolator's code-step bench at slow, which CI runs too. Longer runs stay outside CI, and their results are recorded in the documents: `make params` (the model's parameter files at three corners), `make logic` (the logic benches), `make search-curves` (the statistical model's expected errored words per threshold code that the search's unit cases read, tests/cases/search_curve_*.json, generated files), `make search-spread` (the search in Icarus against those counts over 40 noise seeds), `make crossed` (the crossed corners) and `make lane-short` (the short channel).

## Sign-off

The project needs the `signoff` command on the machine (`signoff help`). `.ci/run` installs the packages, builds, runs the tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and prints its CPU total. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Training

The lane bench trains the lane as the chip would. At its corner it runs the block simulations that give the statistical model its parameters, runs `lane_logic` in Icarus around the bit-level form of that model until the sequencer tracks (dark while the offset calibration runs, PRBS7 from then on), and drives the transistor lane with the offset, threshold and interpolator codes that the logic holds then. No code is set by hand. The same script compares the lane's latch-input margin, eye width and smallest hold distance with the model's at those codes. The model bench runs the same block simulations and training, on both channels with three noise seeds, and judges the statistical eye, CDR loop and jitter tolerance at the codes that the logic holds, with the best threshold code beside them, without the transistor lane. Both latch failure modes are judged at the data sampling instants that the model's locked loop visits, each weighted by its share of words, and the latch's delay against overdrive comes from the corner's own single-bit pulse with the lane's four clocked samplers on the latch. The lane bench prints the model loop's mean data instant beside its own data samplers' instant, both from the latch output's crossing grid. The bit-level model carries the statistical model's 0.01 UI rms random jitter on every data and edge sampling instant and its measured data-to-edge spacing, so the errors that the threshold search counts include the timing. The search meets least-squares lines through each side's error counts (datasheet, Logic), and its unit cases include the statistical model's expected errored words per code at typ, slow and fast.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 2b14072, run with an empty HOME on the 8-core, 24 GiB development machine with no other job, which printed 145.3 CPU minutes after 28 minutes, against the 200 CPU minutes aimed at. `signoff run signoff/lane.toml` ended SIGNOFF OPEN with every failing item on the pending list (57 of 64 rows, goals 1 of 1, faults 3 of 3), and `signoff run signoff/tia.toml` SIGNOFF PASS. The TIA core is simulated from its extracted layout in every lane, model and noise bench, and every other block from its schematic; signoff labels such a mixed netlist "schematic" in its tables, and the lane bench prints `tia_extracted = 1`. The lane bench carries PRBS7 through the long photodiode (KLU, gear integration, 2 ps maximum step). ngspice's devices are noiseless in a transient, so the lane's and the tree bench's errors count only deterministic behaviour, and 256 bits prove no low error rate. The model's estimates assume 0.01 UI rms random jitter, the noise from `.noise` at the corner and the photocurrent's shot noise at each level. The model's figures are judged at the codes that the logic holds after training on the bit-level model, the worst of noise seeds 1, 2 and 3, and at the data sampling instants that the model's locked loop visits.

| locked row, figure | limit | typ | slow | fast | bench, source |
|---|---|---|---|---|---|
| prbs_errors, prbs_typ_errors: PRBS7 errors, long channel | 0 | 0 | 0 | 0 | `lane`, extracted TIA |
| prbs_bits, prbs_typ_bits: bits compared | at least 254 | 256 | 256 | 256 | `lane`, extracted TIA |
| tree_errors: errors through two trees on one div8, eight start states | 0 | 0 | 0 | 0 | `tree`, schematic |
| tree_bits: bits compared | at least 254 | 256 | 256 | 256 | `tree`, schematic |
| pulse_margin: smallest pulse above the threshold that lane-shaped pulses meet | at least 20 mV at slow | 85.02 mV | 75.85 mV | 85.18 mV | `lane`, extracted TIA |
| tia_noise: input-referred noise to 7.5 GHz | at most 1.8 uA rms at slow | | 0.902 uA | | `tia_noise`, extracted TIA |
| offset_residual: residual offset after trim, 30 mismatch samples, worst (mean) | at most 8 mV at typ | 3.09 mV (1.66) | | | `offset`, extracted TIA |
| pi_inl: interpolator INL | at most 18 degrees at slow | | 3.21 degrees | | `pi`, schematic |
| lane_power: lane, both supplies | at most 500 mW at typ | 213.0 mW | 189.8 mW | 232.5 mW | `lane`, extracted TIA |
| tree_power: one tree with a tenth of div8 | at most 50 mW at typ | 0.260 mW | 0.234 mW | 0.293 mW | `tree`, schematic |
| energy_pj_per_bit: (lane + 10 trees) / 10 Gb/s | at most 50 pJ/bit | 21.6 pJ/bit | | | goal from `lane` and `tree` |
| jtol: sinusoidal jitter at 10 MHz tolerated at an estimated BER of 1e-12 | at least 0.2 UIpp | 0.374 UIpp | 0 UIpp (open) | 0.539 UIpp | `model`, model |
| model_q_min: smaller Q of the two latch failure modes | at least 7.45 | 9.929 | 8.337 | 8.644 | `model`, model |
| margin_agreement: latch-input margin, model against lane | at most 20 % | 0.81 % | 10.40 % | 1.56 % | `lane`, model and extracted TIA |
| eye_width_agreement: eye width, model against lane | at most 20 % | 1.12 % | 3.44 % | 1.35 % | `lane`, model and extracted TIA |
| logic_failures, logic_tests: cocotb tests around the bit-level model | 0 failures, at least 3 tests | 0 of 7 | | | `logic`, RTL on the model |
| lock_ppm (stretch): frequency offset locked | at least 100 ppm | 225 ppm | | | `logic`, RTL on the model |
| reset_unknowns, reset_outputs: unknown outputs after reset | 0, at least 128 checked | 0 of 167 | | | `logic_reset`, RTL |
| flow_violations: routing violations | 0 | 0 | | | `flow`, routed layout |
| flow_setup_slow, flow_hold_slow: worst slack with a 5 % derate at the flow's slow corner | at least 0 ns | 0.268 ns, 0.244 ns | | | `flow`, routed layout |
| flow_setup_fast, flow_hold_fast: the same at the flow's fast corner | at least 0 ns | 1.481 ns, 0.046 ns | | | `flow`, routed layout |
| short_errors, short_bits (stretch): PRBS7 on the short channel | 0 in at least 254 | 0 in 256 | | | `make lane-short`, schematic, before the TIA was drawn, outside CI |

The flow rows are held once and the flow times its own corners, the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty; the logic has 11510 cells and 159101 um2. The project's own rows from the same run:

| project row, figure | limit | typ | slow | fast | bench, source |
|---|---|---|---|---|---|
| power_target: lane, both supplies | at most 215 mW at typ | 213.0 mW | | | `lane`, extracted TIA |
| saturated: conducting npn13G2 below 0.4 V of Vce | 0 | 0 | 3 (open) | 0 | `lane`, extracted TIA |
| ratings: devices beyond their ratings | 0 | 0 | 0 | 0 | `lane`, extracted TIA |
| retime_setup, retime_hold: worst over every retiming point | at least 30 ps | 101.1, 59.0 ps | 105.4, 60.8 ps | 100.7, 53.9 ps | `lane`, extracted TIA |
| edge_phase: latch output's median crossing less the edge samplers' instant | within 2 codes | -0.61 codes | -3.65 codes (open) | 0.17 codes | `lane`, extracted TIA |
| early_votes, late_votes: votes of the kept edges at the held code | at least 1 each | 10, 17 | 17, 16 | 18, 9 | `lane`, extracted TIA |
| crossing_spread: latch output's crossings about their grid, peak to peak | at most 15 ps | 15.40 ps (open) | 37.09 ps (open) | 6.69 ps | `lane`, extracted TIA |
| data_centring: data samplers' mean instant less the opening's centre | within 5 ps | -0.14 ps | 6.01 ps (open) | 0.50 ps | `lane`, extracted TIA |
| data_instant_agreement: model loop's mean data instant less the lane's | within 3 ps | 1.13 ps | 1.47 ps | -0.80 ps | `lane`, model and extracted TIA |
| lane_iterations_typ, _slow, _fast: Newton iterations of the lane transient a UI | at most 224.5, 217.9, 279.0 | 213.8 | 207.6 | 268.9 | `lane` |
| hold_margin_agreement: smallest hold distance, model against lane | at most 20 % | 1.90 % | 3.40 % | 2.95 % | `lane`, model and extracted TIA |
| clock_spacing: data-to-edge spacing less half a UI, both cores with the lane's loads | within 1 ps | -0.070 ps | -0.115 ps | 0.076 ps | `pi`, schematic |
| pi_steps_droop, pi_steps_error, pi_steps_slips: code steps over every quadrant boundary | at most 5 %, 1.5 codes, 0 | | 0.80 %, 1.00 codes, 0 | | `pi_steps`, schematic |
| tree_ratings: tree devices beyond 1.32 V | 0 | 0 | 0 | 0 | `tree`, schematic |
| short_q_min: smaller Q on the short channel | at least 7.45 | 15.93 | 19.59 | 13.74 | `model`, model |
| threshold_balance: smaller Q at the best threshold code less that at the logic's | at most 0.25 | 0.306 (open) | 0.470 (open) | 0.290 (open) | `model`, model |
| front_end_cold_q_min: smaller Q at zero offset and the best threshold, slow process at -20 C | at least 7.45 | | 10.55 | | `drift`, model |
| drift_q_min: smaller Q trained at one end of the temperature range and run at the other | at least 7.45 | | 7.776 | | `drift`, model |
| threshold_tracking: threshold against pulse from -20 to 85 C | at most 5 % | 4.74 % | 9.86 % (open) | 2.91 % | `threshold_tracking`, extracted TIA |
| offset_residual_rounded: residual offset after the rounded trim, worst of 30 samples | at most 4 mV at typ | 3.09 mV | | | `offset`, extracted TIA |
| latch_tail_headroom: smallest tail Vce on the clock tree, slow process | at least 0.4 V | | 0.419 V at -20 C, 0.561 V at 85 C | | `latch_headroom`, schematic |

The lane_iterations rows hold the transient's Newton iterations a UI within 5 % of the 213.9, 207.6 and 265.8 that commit 2efa3da's lane deck takes at typ, slow and fast, a count that no machine's load moves. The CPU seconds a UI that the lane bench prints beside them were 2.88, 2.86 and 3.34 in this run; the clean-clone run of commit 9565219, beside four busy-loop processes, read 2.56, 2.49 and 2.91, and that of commit 9c9a621, with the three lanes and the flow sharing the machine, 3.93, 3.82 and 4.63. The clean-clone run of commit 9565219 under load and that of commit 2b14072 alone both ended SIGNOFF OPEN with every failing item pending and the same seven rows open; the two commits differ in the threshold search, so the pair is not a rerun of one commit.

The timing budget's lines at the codes that the logic holds, long channel, worst seed, model bench, with the lane's own reading of its crossings beside them. The worst seed holds threshold code 30 at typ, 24 at slow and 30 at fast, and the lane runs seed 1's codes, 30, 21 and 32:

| figure | typ | slow | fast |
|---|---|---|---|
| crossing spread about the grid, model; lane | 14.45; 15.40 ps | 34.84; 37.09 ps | 4.98; 6.69 ps |
| mean of the crossings that end a one-UI run and of the rest, model | 5.26, -5.26 ps | 14.13, -14.13 ps | -0.26, 0.26 ps |
| the same, lane | 5.46, -5.24 ps | 15.41, -14.78 ps | -0.48, 0.46 ps |
| width of each of those two groups, model; lane | 3.65, 4.83; 4.96, 5.23 ps | 6.58, 6.56; 7.59, 6.96 ps | 3.67, 4.87; 4.92, 5.78 ps |
| sampler window | 7.79 ps | 12.33 ps | 3.76 ps |
| random jitter; noise jitter, largest | 1.00; 2.91 ps rms | 1.00; 2.86 ps rms | 1.00; 2.42 ps rms |
| loop's mean data instant less the opening's centre, model; lane | 1.17; -0.14 ps | 7.45; 6.01 ps | -0.35; 0.50 ps |
| loop's dither | 1 code | 1 code | 2 codes |
| jitter tolerance, worst seed | 0.374 UIpp | 0 UIpp | 0.539 UIpp |
| estimated BER at zero sinusoidal jitter, the loop's timing and the latch's amplitude modes together | 1.3e-25 | 9.7e-13 at code 24, 3.0e-12 at code 21 | 1.1e-19 |
| with a trained data-to-edge offset, model alone: offset, instant less the centre, jitter tolerance | -1 code, -1.95 ps, 0.421 UIpp | -2 codes, 1.51 ps, 0.151 UIpp | 0 codes, -0.45 ps, 0.539 UIpp |

At slow the one-UI runs' transitions cross the latch threshold about 30 ps after the rest, so the crossings form two clusters with no crossing in a gap of about 23 ps, and the bang-bang loop has no pull to the centre anywhere in that gap. The cause and the nine front-end attempts on it are in the design failures (Front end). The data-to-edge offset in the last line is a model figure only: the lane has one interpolator code for both cores.

The lane's and the model's other figures from the same run:

| figure | typ | slow | fast |
|---|---|---|---|
| codes the logic found for the lane (offset, threshold, interpolator) | 32, 30, 59 | 32, 21, 2 | 32, 32, 54 |
| threshold codes the logic found on the model, seeds 1, 2, 3, long channel; short channel | 30, 30, 30; 63 | 21, 24, 21; 63 | 32, 30, 32; 63 |
| Q of the two latch failure modes (miss, cross) at the worst seed's code, model | 10.87, 9.93 | 8.34, 9.41 | 9.81, 8.64 |
| best threshold code at offset 32, its Q (miss, cross) and jitter tolerance, model | 31, 10.32, 10.24, 0.378 UIpp | 22, 8.81, 9.04, 0 UIpp | 31, 9.30, 8.93, 0.538 UIpp |
| smallest hold distance, lane and model | 109.52, 111.60 mV | 78.36, 81.03 mV | 117.81, 121.29 mV |
| dynamic and static upper threshold | 114.1, 113.5 mV | 71.0, 73.8 mV | 127.2, 126.2 mV |
| photocurrent at the end of the supply ramp; latch input at t = 0 | 166.05 uA; 3.05 mV | 166.05 uA; 2.87 mV | 166.05 uA; 3.14 mV |
| tree outputs change after ck156 rising (earliest, latest) | 3.486, 3.572 ns | 3.609, 3.736 ns | 3.401, 3.461 ns |

The lane's power by block, from the same transients (mW, both supplies):

| block | typ | slow | fast |
|---|---|---|---|
| front end (pad, TIA, HPF, LA, hysteresis latch) | 41.56 | 37.04 | 45.21 |
| bias | 4.92 | 4.60 | 5.23 |
| interpolators, with their clock followers | 58.88 | 51.76 | 64.79 |
| data and edge samplers | 18.99 | 17.12 | 20.50 |
| dividers | 20.75 | 18.42 | 22.61 |
| CML 1:4 demultiplexers | 33.34 | 30.08 | 35.97 |
| edge retime | 19.01 | 17.14 | 20.52 |
| CML-to-CMOS converters and the clock buffer | 14.26 | 12.43 | 16.27 |
| CMOS retime flops | 0.65 | 0.58 | 0.73 |
| photocurrent and reference, outside the lane | 0.66 | 0.63 | 0.70 |
| lane | 213.04 | 189.80 | 232.51 |

With ten trees at 0.260 mW the lane and its trees take 215.6 mW at typ, 21.6 pJ/bit at 10 Gb/s.

The drift bench's Q of 7.776 at slow comes from codes trained at -20 C (threshold 26 at seeds 1 and 2, 25 at seed 3) and run at 85 C, where the best code is 22 at 8.807. `signoff run signoff/tia.toml` signs off the drawn TIA alone: DRC clean, LVS matched, 4070 um2 and 135.4 fF of wiring capacitance, and the noise row on its extracted netlist. The four planted faults were each caught in the same run: the interpolator vote sign in the logic (4 failures), the HPF shunt in the model's front end (front_end_cold_q_min 6.877), a tree stage on the wrong clock edge (5 errors at each corner) and a via pad spacing in the TIA layout (DRC). The short channel runs outside CI; its figures are in the datasheet. `make crossed` was not run again, since no cell changed after its last run. The rows that still miss are on `signoff/pending` with their best figures and recorded attempts.

CPU of each bench in that run, from the CPU seconds that each command bench prints:

| bench | CPU minutes |
|---|---|
| lane, the transient alone, CPU seconds a UI, typ, slow, fast | 2.88, 2.86, 3.34 |
| lane, block set, start and threshold search, each corner | 3.0 to 3.4 |
| flow | 23.8 |
| model, typ, slow, fast | 3.4, 3.3, 3.6 |
| drift, slow | 4.3 |
| tree, typ, slow, fast | 3.8, 4.8, 4.0 |
| pi, typ, slow, fast | 0.7, 3.4, 0.9 |
| pi_steps, slow | 5.9 |
| offset, 30 samples | 2.0 |
| logic, logic_reset | 1.9, 0.02 |
| pytest (`make test`), 656 tests and 1 listed miss | 2.8 of wall time |

The deck benches print no CPU. The CPU seconds of a run depend on the machine and its load, which is why no row holds them: the same benches took 190.1 CPU minutes in the clean-clone run of commit 9c9a621 and 123.7 in that of commit 9565219.

`doc/lane_pulses.png` (latch input with the measured thresholds) and `doc/lane_eye.png` (latch output folded on two UI) are written by `benches/plots.py` from the folder of an earlier typical run of the lane bench. `doc/bathtub.png` is written by `python -m model.eye model/corners/slow_long.json --bathtub doc/bathtub.png` from the parameter files of commit 0551eef, `doc/training_trace.png` by `benches/logic/bench.py logic --plot doc/training_trace.png`, `doc/channel_loss.png` by `model/photodiode.py`, `doc/tia_layout.png` by `make layout-png` and `doc/flow_layout.png` by `make flow-png`.

## Packages

Python packages come from PyPI through `requirements.txt`: numpy, scipy, scikit-rf, matplotlib, pytest and cocotb. Every package that the specification names is served.

## Documents

- `doc/datasheet.rst`: ports, supplies, codes, logic, registers and results
- `doc/design_review.rst`: the review findings and the test that covers each
- `doc/failures.rst`: design failures with cause and fix, and the front end's recorded attempts on the jitter tolerance
- `doc/lane_step.rst`: the lane's time step, chosen from a measured table
- `doc/crossed.rst`: the crossed corners and what fails there
