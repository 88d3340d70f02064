# tomtit-lane

tomtit-lane is the 10 GBd NRZ receive slice of one element of a parallel optical interconnect on IHP SG13G2. It takes the photocurrent of an 850 nm photodiode and delivers 1.25 Gb/s CMOS streams (the CMOS 1:8 trees and the logic that complete the 128-bit word at 78.125 MHz are not built yet). A high-pass filter after the TIA turns each transition into a pulse and a hysteresis latch restores NRZ, so a slow, diffusion-limited photodiode needs no linear equaliser. The analog path is npn13G2 CML at 2.5 V; bias, DACs and CMOS are sg13_lv at 1.2 V.

```
photocurrent -> pad_esd -> tia -> hpf -> la (offset DAC) -> hyst_latch (threshold DAC) -> 4 samplers (D0 D1 E0 E1)
bench I/Q 5 GHz -> pi (I) -> D samplers, div2 5->2.5 GHz -> div2 2.5->1.25 GHz -> demux14 x2, edge retime
                -> pi (Q) -> E samplers
demux14 and edge retime -> 10 cml2cmos + cmos_dff at 1.25 GHz -> d[7:0], e[1:0], ck1g25
```

## Commands

Set-up is part of each command; on a fresh machine run `bash .ci/run` once for the system packages.

| command | what it does |
|---|---|
| `make lane` | the transistor lane at the typical corner: PRBS7 through the long photodiode, prints errors and bits compared |
| `make test` | the project's pytest suite (channel fits, measurements, netlist reader) |

## Sign-off

The project needs the `signoff` command on the machine (`signoff help`). `.ci/run` runs `signoff run signoff/lane.toml` and prints `signoff/pending`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending list.

## Results

Every figure below comes from the schematic (no block is drawn yet). The lane figures come from `signoff run signoff/lane.toml` on a clean clone (bench `lane`, 256 bits compared a corner, KLU, 1 ps maximum step). The codes of the lane (`benches/lane_codes.toml`: offset 32, threshold 16, interpolator 20) are set by hand until the logic finds them on the model.

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 | 0 | bench `lane` |
| bits compared | 256 | 256 | 256 | bench `lane` |
| smallest pulse above the hysteresis threshold | 108.8 mV | 70.1 mV | 123.9 mV | bench `lane` |
| lane power, both supplies | 249.8 mW | 226.3 mW | 266.8 mW | bench `lane` |
| CPU time | 7.9 s/UI | 7.4 s/UI | 9.0 s/UI | bench `lane` |
| PRBS7 errors and bits, short channel | 0 of 256 | | | bench `lane_short` (stretch) |
| TIA input-referred noise to 7.5 GHz | 0.83 uA rms | 0.86 uA rms | | bench `tia_noise` |
| interpolator INL | 3.07 degrees | 6.53 degrees | | bench `pi` |
| TIA transimpedance, f-3dB at 128.8 uA | 1657 Ohm, 7.64 GHz | 1804 Ohm, 5.91 GHz | 1505 Ohm, 10.0 GHz | bench `tia` |
| LA gain, f-3dB | 18.0 dB, 9.06 GHz | 17.1 dB, 7.51 GHz | 18.9 dB, 11.1 GHz | bench `la` |

A run of 256 bits proves no low error rate. ngspice's devices are noiseless in a transient, so these errors count only the deterministic behaviour of the lane. The retiming margins, device ratings and edge pairing that still miss are on the pending list with their figures.

`doc/lane_pulses.png` (latch input with the measured thresholds) and `doc/lane_eye.png` (latch output folded on two UI) are written by `benches/plots.py` from the typical run's folder of the lane bench. `doc/channel_loss.png` is written by `model/photodiode.py`.

## Packages

Python packages come from PyPI through `requirements.txt`: numpy, scipy, scikit-rf, matplotlib and pytest. Every package that the specification names is served.

## Documents

- `doc/datasheet.rst`: ports, supplies, codes and results
- `doc/design_review.rst`: the review findings and the test that covers each
- `doc/failures.rst`: design failures with cause and fix
