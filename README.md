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

`make layout` draws the TIA core into `build/layout/tia.gds` with KLayout and the kit's PCells, and `make layout-png` draws `doc/tia_layout.png` from it. `make flow` runs the logic through the stock OpenROAD flow into `build/flow`, `make flow-png` draws `doc/flow_layout.png` from its GDS, and `make din-delays` runs the tree bench at slow and fast and writes the din input delays that the flow's constraints read (`flow/din_delays.tcl`, a generated file). Longer runs stay outside CI, and their results are recorded in the documents: `make params` (the model's parameter files at three corners), `make logic` (the logic benches), `make crossed` (the crossed corners), `make lane-short` (the short channel) and `make pi-steps` (the interpolator's code steps).

## Sign-off

The project needs the `signoff` command on the machine (`signoff help`). `.ci/run` installs the packages, builds, runs the tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and prints its CPU total. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Training

The lane bench trains the lane as the chip would. At its corner it runs the block simulations that give the statistical model its parameters, runs `lane_logic` in Icarus around the bit-level form of that model until the sequencer tracks, and drives the transistor lane with the offset, threshold and interpolator codes that the logic holds then. No code is set by hand. The same script compares the lane's latch-input margin and eye width with the model's at those codes. The model bench runs the same block simulations and the statistical eye, bathtub, CDR loop and jitter tolerance, without the transistor lane.

## Results

The TIA core is simulated from its extracted layout in every bench below, and every other block from its schematic; signoff labels such a mixed netlist "schematic" in its tables, and the lane bench prints `tia_extracted = 1`. The lane and model figures come from `signoff run signoff/lane.toml` in a clean-clone `.ci/run`, which took 178.6 CPU minutes in all (lane bench: PRBS7 through the long photodiode, 256 bits compared a corner, KLU, gear integration, 2 ps maximum step). ngspice's devices are noiseless in a transient, so the lane's errors count only the deterministic behaviour of the lane, and 256 bits prove no low error rate.

| figure | typ | slow | fast | run, source |
|---|---|---|---|---|
| codes the logic found (offset, threshold, interpolator) | 31, 27, 60 | 28, 18, 1 | 31, 28, 53 | bench `lane`, logic on the model |
| PRBS7 errors in 256 bits, long channel | 0 | 0 | 0 | bench `lane`, extracted TIA |
| smallest pulse above the threshold that lane-shaped pulses meet | 93.3 mV | 69.4 mV | 99.4 mV | bench `lane`, extracted TIA |
| dynamic and static upper threshold | 102.5, 102.4 mV | 60.4, 63.2 mV | 111.3, 110.8 mV | bench `lane`, extracted TIA |
| latch-input margin against the static threshold, model against lane | 1.33 % | 9.92 % | 1.22 % | bench `lane`, model and extracted TIA |
| eye width at the latch output, model against lane | 7.68 % | 8.52 % | 0.67 % | bench `lane`, model and extracted TIA |
| worst retiming setup, hold | 100.0, 57.4 ps | 101.0, 49.5 ps | 98.3, 50.8 ps | bench `lane`, extracted TIA |
| edge phase at the held code; early and late votes | -1.31 codes; 10, 17 | -2.52 codes; 10, 17 | 1.01 codes; 26, 1 | bench `lane`, extracted TIA |
| lane power, both supplies | 255.1 mW | 226.6 mW | 278.7 mW | bench `lane`, extracted TIA |
| CPU of the lane transient, three lanes sharing the machine | 5.98 s/UI | 6.46 s/UI | 6.88 s/UI | bench `lane` |
| jitter tolerance at 10 MHz, estimated BER 1e-12 | 0.395 UIpp | 0.148 UIpp | 0.503 UIpp | bench `model`, model |
| Q of the two latch failure modes (miss, cross) | 8.11, 7.96 | 8.43, 8.46 | 7.88, 7.83 | bench `model`, model |
| estimated BER at zero sinusoidal jitter | 1.3e-16 | 7.0e-16 | 8.9e-16 | bench `model`, model |
| smaller Q, trained at one temperature end and run at the other | | 6.91 | | bench `drift`, model |
| TIA input-referred noise to 7.5 GHz | | 0.902 uA rms | | bench `tia_noise`, extracted TIA |
| residual offset after trim, 30 mismatch samples, worst and mean | 6.85, 3.17 mV | | | bench `offset`, extracted TIA |
| interpolator INL | | 3.26 degrees | | bench `pi`, schematic |
| logic bench: failures of tests; lock range | 0 of 7; 225 ppm | | | bench `logic`, RTL on the model |
| unknown outputs after reset | 0 of 167 | | | bench `logic_reset`, RTL |

`signoff run signoff/tia.toml` signs off the drawn TIA alone: DRC clean, LVS matched, 4070 um2 and 135.4 fF of wiring capacitance, and the noise row on its extracted netlist. The layout is in the datasheet and in `doc/tia_layout.png`.

The model's estimates assume 0.01 UI rms random jitter, the noise from `.noise` at the corner and the photocurrent's shot noise at each level. The short channel (`make lane-short`, 0 errors in 256 bits at typ on the codes the logic found) and the interpolator's code steps (`make pi-steps`) run outside CI; their figures are in the datasheet. The rows that still miss, and the blocks not built, are on `signoff/pending` with their best figures.

`doc/lane_pulses.png` (latch input with the measured thresholds) and `doc/lane_eye.png` (latch output folded on two UI) are written by `benches/plots.py` from the typical run's folder of the lane bench. `doc/bathtub.png` is written by `python -m model.eye model/corners/slow_long.json --bathtub doc/bathtub.png`, `doc/training_trace.png` by `benches/logic/bench.py logic --plot`, and `doc/channel_loss.png` by `model/photodiode.py`.

## Packages

Python packages come from PyPI through `requirements.txt`: numpy, scipy, scikit-rf, matplotlib, pytest and cocotb. Every package that the specification names is served.

## Documents

- `doc/datasheet.rst`: ports, supplies, codes, logic, registers and results
- `doc/design_review.rst`: the review findings and the test that covers each
- `doc/failures.rst`: design failures with cause and fix, and the front end's recorded attempts on the jitter tolerance
- `doc/lane_step.rst`: the lane's time step, chosen from a measured table
- `doc/crossed.rst`: the crossed corners and what fails there
