tomtit-lane datasheet
=====================

The receive slice converts the photocurrent of one photodiode into 10 GBd NRZ data. A shunt-feedback TIA with a matched dummy input drives a cap_cmim and rppd high-pass filter, which turns every transition into a pulse. A three-stage limiting amplifier with an offset trim DAC raises the pulses, and a CML latch with a DAC-set hysteresis threshold restores NRZ. Four half-rate samplers on the two cores of a phase interpolator take data and edge samples, two CML 1:4 demultiplexers and an edge retime bring them to 1.25 GHz, and CML-to-CMOS converters with sg13_lv flip-flops hand them to the CMOS domain. The logic (lane_logic) calibrates the offset in the dark, searches the hysteresis threshold, and closes a bang-bang clock and data recovery loop on the interpolator code.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - in
     - input
     - photodiode anode; the photocurrent flows into the pin
   * - ckip, ckin, ckqp, ckqn
     - input
     - 5 GHz quadrature clocks at collector level, 300 mV single-ended
   * - iref
     - input
     - reference input. Every figure here holds for a 100 uA source with a 20 kOhm shunt and 1 pF to ground, and the threshold step scales with the current that enters the pin.
   * - off5..off0
     - input
     - offset trim code, CMOS levels
   * - thr5..thr0
     - input
     - hysteresis threshold code, CMOS levels
   * - pi5..pi0
     - input
     - interpolator code in Gray code, registered inside on ck1g25
   * - d7..d0
     - output
     - data bits at 1.25 Gb/s, d0 the earliest of each group
   * - e1, e0
     - output
     - kept edge samples, after the data bits named in rtl/lane_map.svh
   * - ck1g25
     - output
     - 1.25 GHz CMOS clock; d and e change after its rising edge
   * - vcc, vdd, gnd
     - supply
     - 2.5 V CML supply, 1.2 V CMOS supply, ground

Supplies and bias
-----------------

VCC is 2.5 V and VDD 1.2 V, each within 5 %, over -20 to 85 C. The bias block takes iref into a diode and sets a Widlar reference of 20 uA, which is proportional to absolute temperature over the rppd resistance. Pmos mirrors at VDD feed diode-connected npn references that drive three tail lines (front end, clocks, data), each defining a 200 uA unit in an npn13G2 of Nx=1 with a 1u by 2u rppd emitter resistor. A vbp line gives 5 uA units for the offset DAC, which follow the same PTAT line because the offsets that they cancel do. The threshold DAC takes its own line, vbp_thr, mirrored from iref through an nmos diode at its zero-temperature-coefficient point, less one PTAT unit, so that the threshold falls about 8 % from -20 to 85 C as the smallest pulse does. vref sits 0.85 V below VCC for the limiting amplifier's input.

Codes
-----

.. list-table::
   :header-rows: 1

   * - code
     - map
     - range
   * - off
     - offset = (code - 31.5) x 5.7 to 6.2 mV at the latch input, the step following the corner (la bench)
     - +-180 mV
   * - thr
     - threshold = code x 3.3 to 3.8 mV at the latch input, code 0 a plain comparator (hyst_latch bench)
     - 0 to 212 mV at slow
   * - pi
     - phase = 5.625 degrees of the 5 GHz clock a code, later with higher code. One register and decode set the cell selects of two cores, and the Q core takes (Q, -I), so it sits 16 codes after the I core. The code arrives in Gray code and is registered inside on ck1g25
     - 64 codes

Clocks and retiming
-------------------

The interpolator's I core gives CKI, which clocks the two data samplers, and its Q core gives CKQ, which clocks the two edge samplers, each through an output follower at 1.4 mA a side into four clock pairs. A second follower on the I core's limiter, at 2 mA a side, clocks the 5 GHz divider and the edge retime's 5 GHz flops, and a copy of it at a tenth of the current on the Q core's limiter gives both limiters the same load, so that the data-to-edge spacing stays at half a UI. The code register and decode are shared by both cores. The last stage of each sign driver is sized so that a sign turns over before the cell select that its quadrant step waits for.

The CML latches run at the current that their clock needs. The samplers, the dividers and the 5 GHz edge retime (xre) use cml_latch (1 mA, 290 Ohm). The ten 2.5 GHz latches of the two CML 1:4 demultiplexers and the 2.5 GHz edge retime (xrh) use cml_latch_half (0.6 mA, 500 Ohm), and the twenty 1.25 GHz latches and the 1.25 GHz edge retime (xrq) use cml_latch_quarter (0.4 mA, 870 Ohm; 364 mV of swing and 0.415 V of Vce on a conducting device at slow in the demux14 bench, schematic).

CMOS trees
----------

Ten tree18 blocks split the ten 1.25 Gb/s streams of the retiming flops (d0 to d7, e0, e1) into 80 bits at 156.25 MHz. One div8 clocks all ten from ck1g25, so the trees always agree on the group boundary. div8 is a ripple chain of three toggling cmos_dff: ck625 toggles on ck rising, ck312 on ck625 falling and ck156 on ck312 falling. ck156 is the logic's clock clk.

A tree takes d on a late copy of ck falling, half a bit after the retiming flop launches it, and splits it in three 1:2 stages on ck625, ck312 and ck156. Each stage takes the newer bit of a pair on one edge of its clock and the older bit on the other, and a latch passes the older bit on with the newer one; the older bit's flop runs on a late copy of its clock, so the latch is shut before that flop's output moves. Every flop and latch is built like cmos_dff, from transmission gates with a clocked keeper on each stored node, so no node of a stack is left floating, and each shared clock takes one local inverter and a second phase that follows it within 30 to 40 ps. A tree holds 360 devices. At slow the ck625 edges that take the input flop's output fall only 23 to 35 ps before it changes, the tree's thinnest hand-over, against 157 to 166 ps at fast. The last stage releases all eight outputs on ck156 falling, half a period from the logic's capture on ck156 rising. q0 is the oldest bit of each group, so tree s drives din[8s + j] from qj.

.. list-table::
   :header-rows: 1

   * - block
     - port
     - description
   * - tree18
     - d
     - stream from its retiming flop, 1.25 Gb/s
   * - tree18
     - ck, ck625, ck312, ck156
     - ck1g25 and the three div8 outputs, one local inverter on each
   * - tree18
     - q7..q0
     - 156.25 Mb/s, q0 the oldest bit of each group, changing after ck156 falls
   * - div8
     - ck
     - ck1g25
   * - div8
     - ck625, ck312, ck156
     - ck1g25 divided by 2, 4 and 8, each buffered for ten trees and an estimated 100 fF of wire (ck156 150 fF, reaching the logic's clock root)

The tree bench (benches/tree.py) starts at two CML-to-CMOS converters with their retiming flops and the clock converter as the lane instantiates them, and drives two trees on one div8. Each data converter is fed through the 870 Ohm load of a 1.25 GHz demultiplexer latch with 350 mV of swing and 30 ps edges, and the clock converter through the 500 Ohm load of the clock buffer with 300 mV. Each stream carries PRBS7 at 1.25 Gb/s, the second one 64 bits ahead of the first. ck1g25 also carries the clock inputs of 20 more flops and of eight more trees, div8's outputs those of eight more trees, and ck156 the logic's clock root buffer. The bench runs div8 from each of its eight start states, set by .ic. Every flop and latch of the trees and both retiming flops starts at the levels that the bits their stream sent before t = 0 leave in them, found by replaying the last 48 of those bits through the tree's stages on ideal clocks. In each run it reads two words from each tree at the first two ck156 rising edges after ck156 first falls, so the tree has launched both words itself, and finds one alignment for both trees, so a tree out of step counts as errors. In some start states the first word read holds only bits that the replayed start left in the trees' first stages and that the later stages then carried out, so not every one of the 256 bits compared entered through the converters during the run. A run stops 2.2 ns after the source edge of ck1g25 that makes the last word's ck156 edge (1.8 ns at slow). power_mw is one tree with a tenth of div8. out_first_ns and out_last_ns are the earliest and latest output crossing after the ck156 rising edge before it. ratings_outside counts the sg13_lv devices of both trees, div8, the converters and the retiming flops that see more than 1.32 V across any two terminals after the first 0.2 ns, over all eight start states.

The figures below are schematic figures from the tree bench in the clean-clone run of .ci/run on commit 9c9a621, the same command as ``signoff sim signoff/lane.toml tree --corner C``. With the lane's 212.9 mW at typ, the specification's energy formula gives 21.6 pJ/bit. The tree bench's planted fault (the first stage's older bit taken on ck625 rising) gives 5 errors in the first start state at typ, slow and fast in the same run, and the bench stops there.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - errors in bits compared
     - 0 in 256
     - 0 in 256
     - 0 in 256
   * - power_mw, one tree and a tenth of div8
     - 0.260
     - 0.234
     - 0.293
   * - out_first_ns, out_last_ns
     - 3.486, 3.572
     - 3.609, 3.736
     - 3.401, 3.461
   * - ck1g25 20 to 80 % rise and fall, ps
     - 107, 96
     - 144, 134
     - 79, 75
   * - ck1g25 duty cycle, %
     - 48.7
     - 51.1
     - 47.8
   * - ratings_outside, devices beyond 1.32 V
     - 0
     - 0
     - 0
   * - CPU s, eight start states
     - 328
     - 412
     - 353

Logic
-----

lane_logic runs on one clock (clk, 156.25 MHz from the CMOS trees) with a word strobe on every second cycle. Its reset is asynchronous and released synchronously. Each cycle din[79:0] carries 64 UI: din[8s + j] is stream s (d0 to d7, then e0 and e1) at 1.25 GHz cycle j, oldest first, and deser2 puts two cycles in time order as a 128-bit word with its 32 edge samples. The kept edges follow the data bits named in rtl/lane_map.svh, which the RTL, the model and the lane bench all read.

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - seq
     - reset, offset calibration, threshold search, tracking; a time-out in words for each step, a sticky flag and the failed step on a time-out; loss of signal (16 words without a transition) leaves tracking and searches again once transitions return
   * - offset_cal
     - six-step successive approximation of off_code with thr_code at 0, on the ones density of the data samples with a dark input, then rounding to the nearer code of the pair either side of zero
   * - thresh_search
     - sets thr_code where the error rates of the latch's two failure modes, extrapolated from the errors counted at the edges of the window, balance
   * - cdr
     - bang-bang vote over the 32 edges of a word, proportional and integral filter on a phase accumulator, slew limit of one code a word, pi_code registered in Gray code
   * - prbs_check
     - self-synchronising PRBS7 and PRBS31 checker; a word with fewer than 16 transitions counts as errored, since a frozen latch gives all-zero words that the checker would accept
   * - regs
     - register port
   * - deser2
     - the final 1:2 to the 128-bit word

The offset calibration runs in the dark. After its six trials it counts the ones at the other code of the pair either side of zero offset and keeps the code whose ones density lies nearer half, the lower one on a tie. The noise at the latch (8.5 to 11.8 mV rms across the corners against a 6 mV step) makes the density follow the offset, so this rounds to the nearest code, while a noiseless latch keeps the code that the trials alone give. It takes 133 words against the 512 of CAL_TIMEOUT.

The threshold search sets the threshold as an optical receiver's decision threshold is set from its BER against threshold. It lets the CDR lock for 256 words at its start code, which must give no errored word over the last 64 of them; otherwise the start moves 8 codes up, wrapping past 63, and the CDR locks again, since a short channel's window can lie wholly above the start. It then walks thr_code up and then down from its start, 8 words to settle and 8 to look at each code, to the first errored word on each side. From each side's last clean code it counts errored words over 256 words at up to seven codes outward, each count starting 32 words after its code change, since the sampling instant that the CDR holds moves with the threshold (by 11 interpolator codes across the window at slow). Each side keeps up to five counts from the first of at least 8 words, while they rise and stay at or below 240, and turns each into Q by the inverse Gaussian tail (a 240-entry table at 1/32 of Q, written by benches/logic/tail_table.py, each word taken as 64 chances of an error). A least-squares line through each side's points gives its slope. A side with one point, or one cut short of five points by code 0 or code 63, takes the other side's slope, since near code 0 at the slow process the crossing side's counts flatten (21, 25, 52 and 70 of 256 at codes 3 to 0 at -20 C on the bit-level model) and would carry the code up. The slopes at the window's edges differ from those at the balanced code by up to half, so the upper side's share of the two slopes' sum is held between 0.42 and 0.58. The search takes the code, to a quarter code, where the two lines meet. It then counts 256 words at 4 codes below and 4 codes above that code, and errors on one side alone move the code one step away from that side, up to twice. A side with no miss up to code 63 puts the code at 63, which the short channel does. A count above 96 of 256 words at the first code counted, which the walk found clean, is taken as a slip of the CDR, and that side starts again once the CDR has settled at the start code. In the model bench of the clean-clone run of commit 2b14072 the training took 4196 to 5398 words on the long channel and 3335 to 4007 on the short one at the three corners, calibration included, against the 12288 of SEARCH_TIMEOUT. With a dark input the search never finds a window, and the sequencer halts after SEARCH_TIMEOUT words (logic bench, cases dark_frozen_low and dark_frozen_high).

``make search-spread`` runs the search in Icarus against the statistical model's expected errored words per code (tests/cases/search_curve_*.json, written by ``make search-curves`` from the parameter files in model/corners at offset code 32), from start code 16, over noise seeds 100 to 139. These are model figures, from the parameter files of commit 0551eef and the search of commit 798c393.

.. list-table::
   :header-rows: 1

   * - corner and channel
     - best code
     - codes ended on, seeds
     - within one code
     - Q loss at most 0.25
     - words
   * - typ, long
     - 31
     - 29: 1, 30: 11, 31: 28
     - 97 %
     - 70 %
     - 4423 to 5783
   * - slow, long
     - 22
     - 21: 10, 22: 25, 24: 5
     - 88 %
     - 88 %
     - 4040 to 5403
   * - fast, long
     - 31
     - 30: 1, 31: 10, 32: 29
     - 100 %
     - 97 %
     - 4622 to 5729
   * - typ, short
     - 63
     - 63: 40
     - 100 %
     - 100 %
     - 3067 to 3867
   * - slow, short
     - 63
     - 63: 40
     - 100 %
     - 100 %
     - 2939 to 3739

One code from the best costs Q 0.26 to 0.31 at typ, 0.16 to 0.26 at slow and 0.09 to 0.29 at fast, so threshold_balance asks for the best code itself at typ.

The long paths of the logic are cut by registers, each stage one clock of the two that a word takes. The CDR counts a word's early and late votes on the word strobe, updates its integral on the next clock, and moves its phase on the strobe after that, so pi_code shows a vote two words after the word that cast it. It works out the integral and the step for a raised and a lowered code ahead of the vote, so that the vote only selects. The PRBS checker counts errors and transitions in 16-bit slices on the strobe and sets its word flags from their sums a clock later, so its checked strobe comes one clock later than the word's. Its error count follows one more clock later. The offset calibration counts a word's ones on the strobe and adds them on the next clock.

The loop gains are in rtl/cdr_gains.svh, which the model reads by name.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - phase accumulator
     - 6 code bits and 8 fraction bits
   * - proportional gain (KP reset 32)
     - 1/8 code a word per vote
   * - integral gain (KI reset 32)
     - 1/512 code a word per vote and word, 14 fraction bits
   * - slew limit
     - one code a word
   * - latency of the loop in the RTL
     - two words

Registers
---------

The register port is synchronous (addr[5:0], wdata[15:0], we, rdata[15:0]). Unlisted addresses read 0.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - fields
     - reset
     - access
   * - 0x00
     - CONTROL
     - [0] restart and [1] clear flags and error count (both read 0), [2] prbs31, [3] off_falling, [4] off_override, [5] thr_override, [6] pi_override
     - 0x0000
     - RW
   * - 0x01
     - OFF
     - [5:0] off_code override
     - 32
     - RW
   * - 0x02
     - THR
     - [5:0] thr_code override
     - 0
     - RW
   * - 0x03
     - PI
     - [5:0] interpolator code override, binary
     - 0
     - RW
   * - 0x04
     - THR_START
     - [5:0] start code of the threshold search
     - 16
     - RW
   * - 0x05
     - KP
     - [7:0] proportional gain
     - 32
     - RW
   * - 0x06
     - KI
     - [7:0] integral gain
     - 32
     - RW
   * - 0x07
     - CAL_TIMEOUT
     - [15:0] words
     - 512
     - RW
   * - 0x08
     - SEARCH_TIMEOUT
     - [15:0] words
     - 12288
     - RW
   * - 0x10
     - STATUS
     - [2:0] state (0 reset, 1 calibration, 2 search, 3 tracking, 4 no signal, 5 halt), [3] failed (sticky), [6:4] failed step, [8] lost (sticky), [9] in step
     - 0x0000
     - RO
   * - 0x11
     - CODES
     - [5:0] off_code, [11:6] thr_code
     - 0x0020
     - RO
   * - 0x12
     - PI_NOW
     - [5:0] interpolator code, binary
     - 0
     - RO
   * - 0x13
     - WINDOW
     - [5:0] lower edge, [11:6] upper edge of the threshold window
     - 0
     - RO
   * - 0x14
     - ERRORS
     - [15:0] saturating count of bit errors since the last clear
     - 0
     - RO
   * - 0x15
     - FREQ
     - [15:0] integral, signed, in 2^-14 code a word
     - 0
     - RO

Training
--------

The lane is trained as the chip would train it. At its corner the lane bench first runs the block simulations that give the statistical model its parameters (the single-bit response at the latch input, the LA's large-signal curve, the noise at the latch input, the latch thresholds and delay, the sampler window, the interpolator's phase, and the data-to-edge spacing from both cores with the lane's loads), then runs lane_logic in Icarus around the bit-level form of that model, with seeded noise, until the sequencer reaches tracking. The input is dark while the offset calibration runs, and the link partner's PRBS7 comes on as it ends. The offset, threshold and interpolator codes held then drive the transistor lane. The same script compares the lane's latch-input margin, eye width and smallest hold distance with the model's at those codes. A hold ends at the last data sampling instant of its run less half the sampler window, the sampling instants being half a UI after the latch output's crossing grid and referred back to the latch input by the latch's delay at the run's opening pulse, in the model and in the lane alike; a crossing after that instant only moves the next edge. The transistor lane starts from a supply ramp that drives the photodiode with the current its periodic state gives at t = 0 (166.05 uA for PRBS7), and then from that periodic state, so no step of photocurrent at t = 0 sends a pulse that the pattern did not send.

The model bench trains the logic in the same way on both channels with noise seeds 1, 2 and 3, and judges Q of both failure modes, the BER estimate and the jitter tolerance at the codes that the logic holds, the worst seed's figure standing for each row. There both failure modes are judged at the data sampling instants that the model's locked loop visits, each weighted by the share of words that the loop spends there, rather than half a UI after the crossing grid; the best threshold code is found the same way. The latch's delay against overdrive comes from the corner's own single-bit pulse at the latch input, scaled to each overdrive, with the lane's four clocked samplers as the latch's load. Beside them it prints the best threshold code at the logic's offset code (the code whose smaller Q is largest) with its figures, and the codes of zero offset. The drift bench trains at one end of the temperature range and judges at the other.

Results
-------

Block figures come from simulations with ``signoff sim signoff/lane.toml BENCH --corner C``, on the real bias block, with the TIA core from its extracted layout where the bench holds it and every other block from its schematic. Figures from before the TIA was drawn say schematic. The lane's figures at the three corners, with the codes that the logic found, are in the README.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - value
     - source
   * - tia
     - transimpedance, f-3dB at 128.8 uA and tail Vce when dark, slow corner
     - 1709 Ohm, 5.92 GHz, 0.482 V (schematic 1705 Ohm, 6.04 GHz)
     - tia bench, extracted layout
   * - tia
     - transimpedance and f-3dB at 128.8 uA, typ corner
     - 1570 Ohm, 7.75 GHz
     - tia bench, extracted layout
   * - tia
     - input-referred noise to 7.5 GHz, slow
     - 0.902 uA rms
     - tia_noise bench, extracted layout
   * - la
     - gain, f-3dB and 1 dB output point at typ
     - 17.8 dB, 8.68 GHz, 705 mVpp
     - la bench, schematic
   * - hyst_latch
     - threshold step and code-63 threshold, typ, slow, fast
     - 3.62, 3.34, 3.82 mV; 229, 212, 242 mV
     - hyst_latch bench, schematic
   * - hyst_latch
     - delay at 20 and 100 mV overdrive, typ
     - 42 and 26 ps
     - hyst_latch bench, schematic
   * - sampler
     - setup plus hold window, typ, slow, fast
     - 8.2, 12.5, 5.5 ps
     - sampler bench, schematic
   * - pi
     - INL and DNL, slow, on the core with its selects from sources
     - 3.21 and 3.14 degrees
     - pi bench in the clean-clone CI run of commit 9c9a621, schematic
   * - pi
     - data-to-edge spacing less half a UI, both cores with the lane's loads, typ, slow, fast
     - -0.070, -0.115, 0.076 ps
     - pi bench in the clean-clone CI run of commit 9c9a621, schematic
   * - pi
     - code steps over every quadrant boundary both ways, slow: worst droop of vbn_ck, worst step error, divider slips
     - 0.80 %, 1.00 codes, 0
     - pi_steps bench in the clean-clone CI run of commit 9c9a621, schematic
   * - bias
     - power with the lane's tails, typ
     - 4.93 mW
     - bias bench, schematic
   * - offset trim
     - residual offset at the latch input after the rounded trim search, 30 mismatch samples at typ, worst and mean
     - 3.09 and 1.66 mV
     - offset bench in the clean-clone CI run of commit 9c9a621, extracted TIA
   * - lane
     - PRBS7 errors in 256 bits, long channel, typ, slow, fast, trained codes
     - 0, 0, 0
     - lane bench, extracted TIA
   * - lane
     - power, both supplies, typ (by block in the README)
     - 213.0 mW
     - lane bench in the clean-clone CI run of commit 2b14072, extracted TIA
   * - lane
     - smallest hold distance at the latch input, lane and model, typ, slow, fast
     - 109.5 and 111.6, 78.4 and 81.0, 117.8 and 121.3 mV
     - lane bench in the clean-clone CI run of commit 2b14072, extracted TIA
   * - lane
     - latch output's crossing spread about its grid, and the data samplers' mean instant less the opening's centre, typ, slow, fast
     - 15.4, 37.1, 6.7 ps; -0.14, 6.01, 0.50 ps
     - lane bench in the clean-clone CI run of commit 2b14072, extracted TIA
   * - model
     - jitter tolerance at 10 MHz and estimated BER 1e-12 at the codes that the logic holds, typ, slow, fast
     - 0.374, 0, 0.539 UIpp
     - model bench in the clean-clone CI run of commit 2b14072, model on the extracted TIA
   * - model
     - smaller Q of the latch's two failure modes at the codes that the logic holds, worst of three seeds, long and short channel, typ, slow, fast
     - 9.93, 8.34, 8.64; 15.93, 19.59, 13.74
     - model bench in the clean-clone CI run of commit 2b14072, model on the extracted TIA
   * - model
     - smaller Q at the best threshold code less that at the logic's, worst of three seeds and both channels, typ, slow, fast
     - 0.306, 0.470, 0.290 (limit 0.25, open)
     - model bench in the clean-clone CI run of commit 2b14072, model on the extracted TIA
   * - logic
     - lock range on the model, pi_code peak to peak when locked
     - 225 ppm, 1 code
     - logic bench in the clean-clone CI run of commit 2b14072, RTL on the model

The short channel ran once outside CI with ``make lane-short`` (``signoff sim sweeps/sweeps.toml lane_short --corner typ``, schematic, before the TIA was drawn): the logic found offset 31, threshold 31 and interpolator 54, and the lane gave 0 errors in 256 bits, a smallest pulse 322 mV above the threshold (model 296 mV), an eye width of 75.9 ps (model 75.1 ps) and an edge phase of -4.8 codes, at 7.04 CPU s a UI.

Layout
------

The TIA core, with its feedback resistors and dummy input, is the one block drawn. ``layout/tia.py`` places the kit's SG13_dev PCells and draws every wire by its own coordinates, and ``make layout`` writes ``build/layout/tia.gds`` from it. The input pair (Nx 8) and the neutralisation devices (Nx 10) are each drawn as two halves interleaved a b b a, with the neutralisation row mirrored below the pair row so that the inp and inn bars run between their base rails. The feedback resistors and the two capacitors of the dummy input sit symmetric about the pair's axis. Every port and the inner nets that the benches probe are labelled on metal in the top cell. ``doc/tia_layout.png`` is drawn by ``make layout-png`` (``layout/png.py``) from that GDS.

``signoff run signoff/tia.toml`` judges the drawn TIA: DRC in the kit's KLayout deck, LVS, extraction of capacitance only, and the TIA noise row on the extracted netlist. Every bench of ``signoff/lane.toml`` simulates the same extracted TIA.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - area
     - 4070 um2
     - signoff run signoff/tia.toml, extracted layout
   * - wiring capacitance, the PCells' own metal included
     - 135.4 fF
     - signoff run signoff/tia.toml, extracted layout
   * - DRC errors, LVS
     - 0, match
     - signoff run signoff/tia.toml
   * - input-referred noise to 7.5 GHz, slow
     - 0.902 uA rms
     - tia_noise bench, extracted layout

Logic implementation
--------------------

lane_logic is placed and routed by the stock OpenROAD flow on ihp-sg13g2 (``make flow``, which runs ``flow/run.sh`` and reads its reports, the same command as ``signoff sim signoff/lane.toml flow``). The flow repairs and times the slow and fast standard-cell corners of the platform in one session, sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, which lie outside the lane's own slow and fast corners. Its figures below are its worst slacks with the 5 % derate on the parasitics extracted from the routed layout (6_final.odb), its detailed router's violations, and the standard cells of the final design without fillers. The flow stops before its ``make lvs`` target, which fails as installed. ``doc/flow_layout.png`` shows the routing of the final GDS (``make flow-png``, ``flow/png.py``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - standard cells, area
     - 10032 cells, 143468 um2
   * - worst setup slack, slow and fast
     - 0.154 ns, 1.420 ns
   * - worst hold slack, slow and fast
     - 0.329 ns, 0.044 ns
   * - routing violations after detailed routing
     - 0
   * - CPU time of the flow
     - 30.7 min

The figures come from the flow bench in the clean-clone run of .ci/run on commit 5ebb078, with the din delays below. Setup and hold are met at both corners. In an earlier run of ``.venv/bin/python -m flow.bench`` (85 CPU minutes, with provisional din delays of 3.3 and 4.2 ns) the worst setup path at slow was the register read from addr to rdata, and between registers the worst setup slack at slow was 0.538 ns.

The flow's CPU time by step, in a run of ``make flow`` on the logic of commit 5ebb078 beside two other simulations, with global routing counting 30 % of Metal2's tracks as free for wires, was as follows.

.. list-table::
   :header-rows: 1

   * - step
     - CPU time
   * - synthesis
     - 24 s
   * - floorplan
     - 8 s
   * - placement
     - 97 s
   * - clock tree and its timing repair
     - 31 s
   * - global routing and its repair, with pin access
     - 208 s
   * - detailed routing (pin access and four passes)
     - 1375 s
   * - fill and final report
     - 81 s

Detailed routing takes most of the time, since its first three passes reroute every net. With 70 % of Metal2 left to wires in global routing, as on the other layers, those passes each met over a thousand Metal2 shorts and the router took twice as long (design failures, logic flow).

The constraints are flow/lane_logic.sdc with flow/derate.tcl and the generated flow/din_delays.tcl.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
   * - clk
     - 6.4 ns (156.25 MHz), uncertainty 0.1 ns for setup and 0.05 ns for hold
   * - derate, cells and nets, both corners
     - 1.05 late, 0.95 early
   * - din[79:0], after clk rising at the port
     - 3.383 ns earliest (fast), 3.730 ns latest (slow), written by flow/din_delays.py (``make din-delays``) from the tree bench at slow and fast
   * - addr, wdata, we, after the clock at the registers
     - 0.3 ns earliest, 2.0 ns latest
   * - rdata, word, word_valid, the codes and status
     - valid 2.0 ns before the next edge, held 0.1 ns after it
   * - inputs driven by, outputs loaded with
     - sg13g2_buf_4, 10 fF
   * - rst_n
     - false path into its two-register synchroniser

din counts from the clock at the block's port because the trees launch it from ck156 itself. The other ports count from the mean clock arrival at the block's registers, since the circuits on their far side are CMOS on the same clock with a tree of their own. The register port's read is combinational from addr to rdata, so its two budgets leave 2.4 ns of the period for the read. The flow puts the register port's pins together on the block's left edge (flow/io.tcl) to keep the read's wires short.

Special cases
-------------

ngspice finds no operating point for the whole lane. The lane bench therefore ramps every supply, the reference and the codes in a gear transient over 30 ns, holds them to 600 ns, and starts the lane's transient from the end of the ramp with every latch and flip-flop set by .ic to the state of the bits sent before t = 0, and the photodiode at its PRBS7 periodic steady state. The transient sets ngspice's minbreak option, without which a clock breakpoint stalled it.

With a dark input the offset calibration completes, the threshold search finds no error-free window whichever state the latch froze in, and the sequencer halts with its failed flag and the failed step set, after SEARCH_TIMEOUT words.

The TIA core is the only drawn analog block, and the logic's routed block the only other one with an area; every other block is a schematic with estimated wire loads.
