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

Every figure below comes from the schematic (no block is drawn yet). The codes of the lane (`benches/lane_codes.toml`: offset 32, threshold 16, interpolator 20) are set by hand until the logic finds them on the model.

| figure | value | run | source |
|---|---|---|---|
| TIA transimpedance, f-3dB at 128.8 uA | 1657 Ohm, 7.64 GHz | `signoff sim signoff/lane.toml tia --corner typ` | schematic |
| TIA input-referred noise to 7.5 GHz | 0.83 uA rms typ, 0.86 uA rms slow | bench `tia_noise` | schematic |
| LA gain, f-3dB, offset LSB and range | 18.0 dB, 9.06 GHz, 5.84 mV, +-184 mV | bench `la`, typ | schematic |
| hysteresis threshold LSB and full scale | 3.4 mV, 217 mV | bench `hyst_latch`, typ | schematic |
| interpolator INL | 3.07 degrees | bench `pi`, typ | schematic |
| latch-input pulses against threshold, long channel | about +-200 mV against +-61 mV | 86-UI lane run at typ, interpolator code 0 | schematic |
| lane power, both supplies | 240 mW | 86-UI lane run at typ | schematic |
| PRBS7 errors and bits, long channel | pending | `make lane` | schematic |

The 86-UI run was a development run of `benches/lane.py --words 2`. Its latch output matched all 54 sent bits, and the word outputs matched 55 of 56 bits with the interpolator code at 0, which put the data samplers on the transitions; the code is now 20. That run proves no error rate. The lane costs about 7 CPU seconds a UI with KLU and a 1 ps maximum step, so the 296-UI run takes about 35 minutes a corner.

## Packages

Python packages come from PyPI through `requirements.txt`: numpy, scipy, scikit-rf, matplotlib and pytest. Every package that the specification names is served.

## Documents

- `doc/datasheet.rst`: ports, supplies, codes and results
- `doc/design_review.rst`: the review findings and the test that covers each
- `doc/failures.rst`: design failures with cause and fix
