tomtit-lane datasheet
=====================

The receive slice converts the photocurrent of one photodiode into 10 GBd NRZ data. A shunt-feedback TIA with a matched dummy input drives a cap_cmim and rppd high-pass filter, which turns every transition into a pulse. A three-stage limiting amplifier with an offset trim DAC raises the pulses, and a CML latch with a DAC-set hysteresis threshold restores NRZ. Four half-rate samplers on two phase interpolators take data and edge samples, two CML 1:4 demultiplexers and an edge retime bring them to 1.25 GHz, and CML-to-CMOS converters with sg13_lv flip-flops hand them to the CMOS domain. The logic (lane_logic) calibrates the offset in the dark, searches the hysteresis threshold, and closes a bang-bang clock and data recovery loop on the interpolator code.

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
     - 100 uA reference current into the pin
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
     - phase = 5.625 degrees of the 5 GHz clock a code, later with higher code; the Q interpolator takes (Q, -I) and so sits 16 codes later. The code arrives in Gray code and is registered inside on ck1g25
     - 64 codes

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
     - six-step successive approximation of off_code with thr_code at 0, on the ones density of the data samples with a dark input
   * - thresh_search
     - steps thr_code from its start up and down with the CDR running and sets the centre of the window in which the checker is in step with no errors; it saturates at 0 and 63 and takes the end of the range as the window's edge, and a start code outside the window moves the start 8 codes up, wrapping past 63
   * - cdr
     - bang-bang vote over the 32 edges of a word, proportional and integral filter on a phase accumulator, slew limit of one code a word, pi_code registered in Gray code
   * - prbs_check
     - self-synchronising PRBS7 and PRBS31 checker; a word with fewer than 16 transitions counts as errored, since a frozen latch gives all-zero words that the checker would accept
   * - regs
     - register port
   * - deser2
     - the final 1:2 to the 128-bit word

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
     - one word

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
     - 4096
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

The lane is trained as the chip would train it. At its corner the lane bench first runs the block simulations that give the statistical model its parameters (the single-bit response at the latch input, the LA's large-signal curve, the noise at the latch input, the latch thresholds and delay, the sampler window and the interpolator's phase), then runs lane_logic in Icarus around the bit-level form of that model, with seeded noise, until the sequencer reaches tracking. The offset, threshold and interpolator codes held then drive the transistor lane. The same script compares the lane's latch-input margin and eye width with the model's at those codes.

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
     - 3.26 and 2.75 degrees
     - pi bench, schematic
   * - pi
     - worst droop of a tail current on vbn_ck during code steps, divider slips, slow
     - 3.38 %, 0
     - make pi-steps, schematic
   * - bias
     - power with the lane's tails, typ
     - 4.93 mW
     - bias bench, schematic
   * - offset trim
     - residual offset at the latch input after the trim search, 30 mismatch samples at typ, worst and mean
     - 6.85 and 3.17 mV, codes 15 to 51
     - offset bench, extracted TIA
   * - lane
     - PRBS7 errors in 256 bits, long channel, typ, slow, fast, trained codes
     - 0, 0, 0
     - lane bench, extracted TIA
   * - lane
     - power, both supplies, typ
     - 255 mW
     - lane bench, extracted TIA
   * - model
     - jitter tolerance at 10 MHz and estimated BER 1e-12, typ, slow, fast
     - 0.395, 0.148, 0.503 UIpp
     - model bench, model on the extracted TIA
   * - logic
     - lock range on the model, pi_code peak to peak when locked
     - 225 ppm, 1 code
     - logic bench, RTL on the model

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

Special cases
-------------

ngspice finds no operating point for the whole lane. The lane bench therefore ramps every supply, the reference and the codes in a gear transient over 30 ns, holds them to 600 ns, and starts the lane's transient from the end of the ramp with every latch and flip-flop set by .ic to the state of the bits sent before t = 0, and the photodiode at its PRBS7 periodic steady state. The transient sets ngspice's minbreak option, without which a clock breakpoint stalled it.

With a dark input the offset calibration completes, the threshold search finds no error-free window whichever state the latch froze in, and the sequencer halts with its failed flag and the failed step set, after SEARCH_TIMEOUT words.

Only the TIA core is drawn, so it is the only block with an area.
