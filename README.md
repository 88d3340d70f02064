# tomtit-lane

tomtit-lane is the 10 GBd NRZ receive slice of one element of a parallel optical interconnect on IHP SG13G2. It takes the photocurrent of an 850 nm photodiode and delivers 1.25 Gb/s CMOS streams, and its logic trains the slice and assembles the 128-bit word at 78.125 MHz (the CMOS 1:8 trees between the two are not built yet). A high-pass filter after the TIA turns each transition into a pulse and a hysteresis latch restores NRZ, so a slow, diffusion-limited photodiode needs no linear equaliser. The analog path is npn13G2 CML at 2.5 V; bias, DACs and CMOS are sg13_lv at 1.2 V.

```
photocurrent -> pad_esd -> tia -> hpf -> la (offset DAC) -> hyst_latch (threshold DAC) -> 4 samplers (D0 D1 E0 E1)
bench I/Q 5 GHz -> pi (I) -> D samplers, div2 5->2.5 GHz -> div2 2.5->1.25 GHz -> demux14 x2
                -> pi (Q) -> E samplers -> 5 GHz flop on CKI -> 2.5 and 1.25 GHz flops of the data stream's phases
demux14 and edge retime -> 10 cml2cmos + cmos_dff at 1.25 GHz -> d[7:0], e[1:0], ck1g25
lane_logic (RTL): offset calibration, threshold search, CDR -> off, thr, pi codes; 1:2 to the 128-bit word
```

## Commands

Each command sets up what it needs on a fresh machine (Debian packages where missing, then the Python packages into `.venv`).

| command | what it does |
|---|---|
| `make lane` | the lane bench at the typical corner: block simulations, the model, the logic trained on it in Icarus, then PRBS7 through the long photodiode on the transistor lane with the codes found; prints errors and bits compared |
| `make test` | the project's pytest suite |

Longer runs stay outside CI, and their results are recorded in the documents: `make params` (the model's parameter files at three corners), `make logic` (the logic benches), `make crossed` (the crossed corners), `make lane-short` (the short channel) and `make pi-steps` (the interpolator's code steps).

## Sign-off

The project needs the `signoff` command on the machine (`signoff help`). `.ci/run` installs the packages, builds, runs the tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and prints its CPU total. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Training

The lane bench trains the lane as the chip would. At its corner it runs the block simulations that give the statistical model its parameters, runs `lane_logic` in Icarus around the bit-level form of that model until the sequencer tracks, and drives the transistor lane with the offset, threshold and interpolator codes that the logic holds then. No code is set by hand. The same script compares the lane's latch-input margin and eye width with the model's at those codes. The model bench runs the same block simulations and the statistical eye, bathtub, CDR loop and jitter tolerance, without the transistor lane.

## Results

RESULTS

## Packages

Python packages come from PyPI through `requirements.txt`: numpy, scipy, scikit-rf, matplotlib, pytest and cocotb. Every package that the specification names is served.

## Documents

- `doc/datasheet.rst`: ports, supplies, codes, logic, registers and results
- `doc/design_review.rst`: the review findings and the test that covers each
- `doc/failures.rst`: design failures with cause and fix, and the front end's recorded attempts on the jitter tolerance
- `doc/lane_step.rst`: the lane's time step, chosen from a measured table
- `doc/crossed.rst`: the crossed corners and what fails there
