Design failures
===============

Each entry gives what failed, its cause and the fix. Entries marked open are not fixed yet.

Channel
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - scikit-rf's passivity test flagged the whole band as violating.
     - It samples exactly at DC, where the fitted magnitude is 1.
     - The test runs with a 1e-9 margin, and a dense sweep from 1 kHz to 1 THz checks the magnitude against 1 + 1e-9.
   * - The first diffusion response had its rate inverted.
     - A sign slip in the slab's closed form.
     - The closed form is now tested against the sum of diffusion modes.

Front end
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - TIA input pair at 1.75 V Vce.
     - Feedback taken from the follower output puts the input two Vbe below the collector.
     - The feedback resistor is split between the collector and the follower output.
   * - TIA followers at 1.7 V Vce.
     - Follower collectors on VCC with the outputs near 0.8 V.
     - A diode-connected npn in the follower collector.
   * - TIA bandwidth stuck at 5 to 6 GHz.
     - Miller capacitance of the input device.
     - Cross-coupled base-collector junctions neutralise it (7.6 GHz at typ).
   * - TIA tail at 0.27 V Vce at the slow corner, dark.
     - Too much drop on the load.
     - Shorter load resistor.
   * - LA gain 12.1 dB instead of 18 dB.
     - The npn13G2's own emitter and base resistance add about 25 Ohm a side.
     - Emitter resistors set from the simulated stage gains.
   * - LA bandwidth 14.6 GHz, too wide for the noise budget.
     - Currents higher than needed.
     - Currents lowered, loads raised, 4 fF across the first stage.
   * - LA follower tails and second stage near 1.5 V Vce.
     - Collectors too close to VCC.
     - Series collector resistors and shared load resistors.
   * - LA f-3dB 7.8 GHz at slow_cold and fast_mos, 10.8 GHz at fast_hot and slow_mos, against 8 to 10 GHz (open).
     - The bandwidth follows rppd, cap_cmim and npn13G2 with temperature, and the locked corners pair their extremes so that they partly cancel.
     - Open.
   * - Offset DAC range 147 mV at slow_cold against 180 mV, and its step 6.8 mV at fast_hot against 6 mV (open).
     - The DAC unit is PTAT, so the two ends of the temperature range differ by a factor of 1.46, more than a 6-bit DAC can span between those two bounds.
     - Open.
   * - TIA f-3dB 5.69 GHz and tail at 0.40 V Vce at slow and dark, fed from the real bias block.
     - The tail sits a Vbe below an input that the split Rf holds a third of a Vbe below the collector.
     - Input pair at Nx 8 with its neutralisation at Nx 10, and Rf moved toward the collector side at 1.66 kOhm: 6.04 GHz, 0.48 V of tail Vce and Rt 1705 Ohm at slow (tia bench, schematic).
   * - Front ends with faster edges fail the model's pulse deck at fast or typ, whose latch input moves 0.4 to 1.7 mV before the pulse against 0.1 mV allowed (open).
     - A damped ring that starts about 60 ps into the transient, before the photocurrent moves. It grows with the TIA tail current and with the LA's first-stage bandwidth.
     - Open. The designs that show it were set aside.
   * - The latch output's crossings spread 35.9 ps at slow against the 15 ps budget (17.9 ps at typ, 7.0 ps at fast), and the transitions that end a one-UI run come 30 ps after the rest (model, committed parameter files, best threshold code) (open).
     - At the slow process the TIA's edge rises over about a UI, so the edge response at the latch input still holds 0.84 of its peak one UI after it crosses the threshold (0.60 at typ, 0.26 at fast), and a transition that ends a one-UI run starts from that residue. The HPF output taken as the latch input spreads 31.8 ps, so the LA adds about 4 ps, and the slow process at -20 °C spreads 35.2 ps, so the lag comes with the process rather than with the LA's bandwidth at 85 °C. The single-bit response one UI after its peak does not measure it, since the crossing lies well before the peak.
     - Open. Spread attempts 1 to 9 below, from the model's pulse, LA and noise decks on the changed cells with the committed slow file's latch, sampler and interpolator tables, or from the model bench where named. A zero and a pole applied to the slow pulse in the model, with the HPF at 30 ps, reached 17.7 ps only with a boost of 6.7 between 3 and 20 GHz, so the front end behind the drawn TIA cannot meet the budget without an equaliser that acts at the slow corner alone. A centring reference for the loop was tried in the model (centring attempt below).
   * - Spread attempt 1: LA stages 2 and 3 at 0.8 mA a side instead of 0.6 mA, loads and emitter resistors scaled by 0.75.
     - Model bench at slow (``signoff sim signoff/lane.toml model --corner slow``): LA gain 6.51 against 7.31, single-bit tail -64.7 % one UI after the peak against -63.7 %, spread 35.6 ps, smallest pulse 143.6 mV against 159.9 mV, Q 6.73 at the best code and 5.99 at the logic's code, jitter tolerance 0. With loads at 0.85 and emitter resistors at 0.7 the gain was 9.13 and the spread 39.3 ps; stage 1 at 0.6 mA instead gave 35.6 ps.
     - Set aside: the LA's bandwidth is not what lags. The stages would add 0.4 to 0.8 mA from vcc, not run at typ.
   * - Spread attempt 2: HPF shunt at 250, 200 and 160 Ohm instead of 294 Ohm.
     - Tail -68.9, -74.9 and -81.5 %, spread 36.9, 36.8 and 37.8 ps at the best code, smallest pulse 150.7, 142.2 and 127.0 mV, Q at the best code 6.42, 6.30 and 5.80 against 7.06. Model bench at slow with 200 Ohm: Q 5.45 at the logic's code, jitter tolerance 0.
     - Set aside: a shorter time constant speeds the pulse's fall after its peak, but the crossing lies before the peak, and the residue and the slope there shrink together.
   * - Spread attempt 3: cap_cmim across the LA's emitter resistors, 6, 8 and 10 um square in stage 1, and 8 um in stage 1 with 6 um in stage 2 and the HPF shunt at 400 Ohm.
     - Stage 1 alone: spread 33.0, 31.6 and 32.8 ps, Q 7.19, 7.27 and 7.20 at the best code, noise 10.5, 12.3 and 14.1 mV against 8.5 mV. Both stages, model bench at slow: spread 26.2 ps, smallest pulse 297.0 mV, best code 42 with Q 7.56 and 0.157 UIpp, but the logic's search ended at code 63 (Q 4.01, jitter tolerance 0) and the short channel's Q fell to 5.16, its pulses beyond the threshold DAC's top code. At fast the noise rose to 28.0 mV and Q fell to 5.63 (7.59 before), and at typ the pulse deck's latch input moved 0.236 mV before the pulse.
     - Set aside. The boost is the same at every corner while only slow needs it. A 4 or 5 um capacitor in stage 1 alone gains at most 1.7 ps at slow, moves the typical latch input 0.124 and 0.134 mV before the pulse and lowers the fast Q to 7.29 and 6.97; an 8 um one in stage 2 moves the fast latch input 1.26 mV, a ring near 7 GHz.
   * - Spread attempt 4: vbn_fe 15 % higher at slow and 15 % lower at fast (the unit mirror at m=184 and m=136), as a bias steeper than PTAT would give at 85 and -20 °C.
     - Slow: Q 7.39 at the best code against 7.06, smallest pulse 187.5 mV, spread 35.4 ps. Fast: Q 7.78 against 7.59.
     - Set aside: the spread stays, the TIA's current moves with the line, and a slope over temperature acts at every process alike, while the smallest pulse falls by different amounts at slow and typ.
   * - Spread attempt 5: TIA feedback resistor at 0.85, 0.7 and 0.6 of 1.66 kOhm, both legs scaled.
     - Attempts 5 to 9 run the changed schematic TIA through the model's pulse, LA and noise decks with each corner's committed parameter file, judged at the best threshold code with the loop's gains. The committed schematic gives 31.6 ps and Q 8.59 at slow, Q 9.39 at typ and 8.62 at fast (34.9 ps and Q 8.81 at slow with the extracted TIA). Here the spread at slow is 27.3, 24.1 and 19.8 ps, Q 8.29, 7.49 and 7.25, and the tia_noise deck on the schematic 0.961, 1.086 and 1.180 uA against 0.858 uA. At 0.7 and 0.6, Q is 7.29 and 6.51 at typ and 6.50 and 5.67 at fast. At 0.6 the jitter tolerance at slow is 0.219 UIpp. No added current.
     - Set aside: the input pair gives 64 % of the latch input's noise power at fast, and that part does not scale with Rf, so the noise falls by only 5 to 7 % while the pulse falls with Rf. Q falls at every corner before the spread at slow reaches 20 ps.
   * - Spread attempt 6: input pair at Nx 6, 5 and 4 under the Nx 10 neutralisation devices, alone and with the feedback resistor at 0.85, 0.75 or 0.7.
     - Pair alone: spread at slow 27.1, 26.9 and 25.9 ps, Q 8.98, 8.66 and 8.37, and at fast Q 7.85 and 7.13 at Nx 6 and 5. With a smaller Rf: Nx 6 at 0.85 gave 22.7 ps and Q 8.38 at slow, 8.21 at typ and 6.74 at fast, Nx 6 at 0.75 21.1 ps and Q 7.78, 7.38 and 6.00, Nx 5 at 0.85 20.8 ps and Q 8.18, 7.61 and 6.33, and Nx 6 at 0.7, Nx 5 at 0.75 and Nx 4 at 0.85 19.9, 19.6 and 20.0 ps with Q 7.62, 7.73 and 7.79 at slow, the first two with a jitter tolerance of 0.217 and 0.212 UIpp there. Noise 1.05 to 1.40 uA. Nx 6 with Nx 8 neutralisation, the same ratio as drawn, gave 30.9 ps. No added current.
     - Set aside: the spread at slow comes down, but the TIA's peaking reaches 3 to 4 dB at fast, where the latch input's noise rises by a fifth to a third with the pulse unchanged. The designs run at fast, from 20.8 to 22.7 ps at slow, miss Q 7.45 there by 0.7 to 1.5, before the 3.3 ps that the drawn TIA's parasitics add at slow.
   * - Spread attempt 7: more neutralisation at the Nx 8 pair, the devices at Nx 12, or a cap_cmim of 4 or 8 fF from each collector to the opposite input.
     - Spread at slow 31.5, 32.2 and 40.1 ps, Q 9.34, 9.26 and 7.68, peaking 2.6, 2.9 and 5.7 dB, noise 0.99, 1.03 and 1.27 uA.
     - Set aside: the added peaking raises the pulse but does not bring the crossing forward, and at 8 fF it adds spread. Attempt 6 gains only with the smaller pair and the larger neutralisation ratio together.
   * - Spread attempt 8: TIA tail at 4.8 mA (emitter resistors 12 um wide) with collector loads of 1.1 um, alone and with attempt 6's Nx 6 pair and Rf at 0.85.
     - Spread at slow 31.3 ps and Q 8.44, and 22.9 ps and Q 8.13 with the pair and Rf, against 22.7 ps without the current. The TIA draws 7.09 mA at slow against 6.57 mA, 1.2 mW more there. An eleventh tail unit with the loads as drawn leaves the tail at 0.399 V of Vce at slow, and loads of 1.5 um with Rf moved toward the collector give 6.37 GHz against 6.16 GHz with 1.6 dB of peaking (tia bench only).
     - Set aside: the amplifier's own pole does not set the edge, which follows Rf and the input capacitance, so current buys no spread.
   * - Spread attempt 9: the fast corner's noise trimmed behind attempt 6's Nx 5 pair with Rf at 0.85, by the LA's stage-1 capacitor at 2.0 or 2.4 um square instead of 1.4 um, or by the HPF shunt at 250 Ohm behind the Nx 6 pair with Rf at 0.85.
     - Capacitor: spread at slow 23.0 and 24.8 ps against 20.8 ps, Q at fast 6.57 and 6.72 against 6.33. HPF: 20.7 ps and Q 8.20 at slow, 6.54 at fast.
     - Set aside: a pole that trims the noise at fast sits lower still at slow, where it gives back most of the spread, and Q at fast stays below 7.
   * - Centring attempt: a data-to-edge offset, trained by stepping the data phase out from the loop's own until the timing errors reach 1e-3 on each side and taking the offset midway, in the model alone (eye.centring, printed by the model bench).
     - Model bench at slow on commit aa52935 (``signoff sim signoff/lane.toml model --corner slow``), logic's code 21: the offset is -2 codes, the data instant moves from 7.76 to 1.51 ps after the opening's centre, and the jitter tolerance from 0 to 0.1505 UIpp. In the clean-clone run of commit 9565219 the model bench gave the same at slow, -1 code at typ (0.4111 UIpp against 0.3541) and 0 codes at fast.
     - Not kept. Centred, the 34.9 ps spread still leaves the slow corner short of 0.2 UIpp, so the spread itself must fall. The lane has one interpolator code register and decode for both cores, so the offset would need a second register, decode and weight set and a training step in the logic.

Hysteresis latch
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Threshold range 137 mV against 200 mV.
     - The input pair's gain was taken a factor of two too high.
     - Larger emitter resistor and a mirror gain of 2.5.
   * - Slow ramps showed 6 mV of hysteresis at code 0.
     - Self-heating of the input pair (time constant about 5 ns) in the model.
     - Input pair at Nx=2, and the bench gives both measured legs the same thermal history.
   * - Input pair Vbc 0.66 V, cascode-bias npn 1.62 V Vce at the fast corner.
     - Cascode base too low, no drop in the bias branch.
     - Cascode base at VCC - 0.35 V, 1 kOhm in the bias branch.
   * - The threshold at a fixed code rose by 1.36 from -20 to 85 °C against a pulse that falls.
     - The threshold DAC took its unit from the PTAT line.
     - The DAC takes its own line, vbp_thr, made from iref in the bias block.
   * - With a temperature-flat unit the threshold ratio (85 °C over -20 °C, code 16) was 0.95 against a smallest-pulse ratio of 0.886 at typ, 0.839 at slow and 0.900 at fast: 7.2, 13.6 and 5.0 % apart.
     - The front end's smallest PRBS7 pulse at the latch input falls 10 to 16 % over the range, not as rppd.
     - One PTAT unit is taken from the flat current, so the unit falls about 8 % over the range: 2.2 % at typ, 5.2 % at slow and 5.0 % at fast (open at slow). The pulse ratio spreads over the corners while the unit's slope moves every corner's threshold ratio the same way, so no single slope meets 5 % at both slow and fast.
   * - A full-scale threshold code step kicked vbp_thr by 28 %.
     - Each bit turned its units off at their drains, so their gate charge moved with the code.
     - Each bit steers between the mirror and a dump diode, and vbp_thr has 2.4 pF: 7 % for under 0.3 ns at typ.
   * - Threshold tracking 9.86 % at slow with the extracted TIA (4.74 % at typ, 2.91 % at fast), and drift Q 6.91 (open).
     - The smallest pulse's ratio from -20 to 85 °C is 0.804 at slow, 0.910 at typ and 0.881 at fast, and the threshold's is 0.883, 0.867 and 0.856. The threshold falls more than the pulse at typ and fast and less at slow, so any change of the unit's slope that helps slow harms typ.
     - Attempt: the PTAT share of the unit raised by a fifth (1.2 um PTAT source, 2.7 um diode for the same unit). Threshold tracking bench: 7.63 % at slow and 6.98 % at typ. Drift bench at slow: Q 6.94. Set aside, open.
   * - The input pair's tails xqtinp and xqtinn conduct at 0.390 V of Vce at slow (open).
     - The input emitters sit a Vbe below the LA output, and at the slow process and -20 C only 0.39 V above ground, so an npn tail with its emitter resistor cannot hold 0.4 V there.
     - Open. NMOS tails (46 fingers of 2/2 um a side, 200 Ohm to each emitter, gate biased from one PTAT unit through a PMOS turn-around and a 0.6 pF gate cap) held the drains 0.2 V clear and met threshold_lsb and threshold_range at the three corners, but the hot fast crossing read 197.6 mV of range against 202.2, the pulse trains' deterministic jitter rose from 0.1 to 0.2 ps to 1.3 to 2.7 ps, and the model's pulse deck at fast saw the latch input drift 0.889 mV before its pulse. Without the gate cap the fast transient stopped at 'timestep too small'. The latch is back on its npn tails.

Clocked CML
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A CML latch finds no operating point in ngspice, even alone.
     - Regenerative pair at its balance point, and a NaN from the self-heating model during gmin stepping.
     - Block benches start from uic. The lane starts from a supply sweep (see below).
   * - Transient aborts with a 2 ps step.
     - Clock edges in the converters.
     - Maximum step 1 ps.
   * - Sampler setup plus hold window 11.5 ps at the slow corner (open).
     - Part of it is the 25 ps data ramp of the bench.
     - Open.
   * - Divider and demultiplexer power over their budget.
     - Every latch runs at 1 mA.
     - The 1.25 GHz latches of the demultiplexers and the edge retime run at 0.4 mA (cml_latch_quarter) and the 2.5 GHz ones at 0.6 mA (cml_latch_half). At typ one demux14 draws 6.73 mA against 14.23, and xrh and xrq together 3.84 mA against 7.59, 46.9 mW less for the lane, from the same demux14 deck with each kind of latch.
   * - Latch and buffer tails on the clock tree at 0.36 V vce at slow_cold, below the 0.4 V that the lane counts.
     - Each clock follower and each clock pair drops a Vbe at high current density, so a tail sits two Vbe below VCC.
     - Followers of ef2 at Nx=6 lift every clock by about 60 mV: 0.41 V.
   * - The clock buffer's pair at 0.63 V forward vbc at the slow corner once the clocks were lifted.
     - Cascode base at 0.84 VCC.
     - Cascode base at 0.88 VCC: 0.46 V.
   * - A 1.25 GHz latch at 0.4 mA with 1 kOhm loads kept 0.382 V of Vce at slow in a DC trial.
     - At 0.19 mA a side and 85 °C the conducting track or hold device has only 0.797 V of Vbe, and its Vce is about Vbe less the swing, so 0.35 V of swing and 0.4 V of Vce leave about 30 mV between them.
     - 870 Ohm loads: 364 mV of swing and 0.415 V of Vce at slow in the demux14 deck. 900 Ohm gave 376 mV and 0.403 V.
   * - The demux14 deck's clock converter never switched, and its CMOS margins read stale values.
     - The deck drove xcvck with the clock's L1 levels, where the lane drives it through cml_buf.
     - The deck drives it through cml_buf with drive=6, as the lane does, and reads the retime and converter timing only after 4 ns, once the bias lines have settled.

CMOS hand-over
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Flip-flop internal nodes at 1.45 V.
     - Keepers built as clocked inverters let their stack nodes float and be kicked past the supply.
     - Each keeper is an inverter and a transmission gate.
   * - Six-NAND flip-flop internal nodes at 1.43 V.
     - Series stack nodes kicked by coupling.
     - Dropped for the transmission-gate flip-flop.
   * - Slave node at 1.36 V at the fast corner.
     - It floats between the two clock phases.
     - The slave keeper's pmos is switched from ck directly.
   * - Setup of 120 to 160 ps at the slow corner.
     - Master keeper too strong.
     - 0.3 um keeper and 0.5 um transmission gate.
   * - Flip-flop internal node at 1.328 V at the fast corner (open).
     - Coupling onto lightly loaded nodes when data and clock edges coincide.
     - Open.
   * - 40 devices beyond 1.32 V at fast in the lane, up to 1.326 V, and 42 in a flop deck (the 22 flops on ck1g25, their converters fed with the fast lane's CML waveforms).
     - A converter output rises as ck1g25 falls, which kicks di 50 mV above vdd through the input pmos while cn dips 17 mV below ground. A master node that holds a low also dips to -63 mV at each rising ck, since cn falls before cp rises and the keeper's nmos opens only with cp.
     - Attempts 1 to 4 below.
   * - Attempt 1: master inverter at 1.5 and 3 um instead of 1 and 2 um.
     - Flop deck at fast: master node down to -53 mV, 10 devices still beyond 1.32 V, the master tgate's nmos at 1.327 V.
     - Kept in attempt 4.
   * - Attempt 2: on attempt 1, the input buffer at 0.3 and 0.6 um.
     - Flop deck at fast: di at 1.307 V, the master tgate's nmos at 1.324 V, 10 devices.
     - Set aside. The kick comes through the input pmos's own channel, which shrinks with its hold on di.
   * - Attempt 3: on attempt 1, the cp inverter at 1 and 2 um instead of 0.5 and 1 um.
     - Flop deck at fast: master node -43 mV and slave node -44 mV, but the master tgate's nmos still at 1.326 V, 10 devices.
     - Kept in attempt 4.
   * - Attempt 4: attempts 1 and 3 and a 1 by 0.5 um nmos gate capacitor on di.
     - Flop deck: 0 devices beyond 1.32 V at fast (worst 1.317 V at the slave keeper, di at 1.294 V), the same bits, outputs up to 4.9 ps later at fast and 7.8 ps later at slow, and 6 % more power from vdd.
     - Kept. The whole fast lane gives 0 devices, with every other figure as before.
   * - Converter level-shift sink at 0.35 V vce at slow_cold, with the former bench's fixed 200 uA unit.
     - 0.68 V of shift below a follower.
     - 0.63 V of shift: 0.40 V on a fixed unit, 0.62 V on the bias block's PTAT unit.

Interpolator
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Decode logic of 1100 devices cost 22 to 43 s a nanosecond.
     - A second register after the decode.
     - One register and a decode in which each output depends on one register bit through one path.
   * - Tail bases kicked to -0.14 V and 1.07 V, 1.34 V across the switch.
     - Gate coupling of the switch.
     - A cap_cmim on each tail base.
   * - Idle cascodes floated to 1.73 V.
     - No current in an idle mux tail.
     - Bleed resistors on the tails.
   * - INL reading at the slow corner was not trustworthy.
     - The decode settles in about one ck period, as long as the code step in the bench.
     - The INL bench now reads settled phases of the core (last row of this table).
   * - Weight and sign tails switched at their bases pulled the clock bias line down at every code step.
     - Each tail turned on by charging its base capacitor from vbn_ck.
     - Each cell's tail stays on and two nmos switches, driven make before break, steer its current to i or q. On the bias block at slow the probe tail drooped 3.4 % over the code steps.
   * - Steering tails at 0.33 V of vce at the slow corner with 4 um switches.
     - The switch gate at vdd leaves little overdrive above the threshold.
     - 16 um switches, 0.41 V of vce at slow in the operating point.
   * - The operating point of the pi and step benches failed at slow, with gmin and source stepping, and also with the earlier switched-base cell on the revised bias block.
     - Not found.
     - The benches hold the bias lines and the weight summing nodes at .ic values while the operating point is found and give the tails and switch gates a nodeset. Typical and fast are not yet run in those benches (open).
   * - Code-step bench read a 14-code step error at slow.
     - The output moves 1.7 to 2.2 ns after a code bit changes, one register period plus about 1 ns of decode and core, so the settled windows of a 2.4 ns hold caught the move after the 16-code jumps and after late-registered steps. Settled steps at the boundaries were 0.37, 0.32, -0.41 and 0.76 codes against 1.
     - The bench finds each step's worst bit order and register phase from the decode alone and reads the analog cores only after the decode has settled (1.10 to 1.32 ns after the register edge at slow).
   * - The step bench took 23 CPU minutes at slow, the 64-code pi bench longer.
     - About 13 CPU s a nanosecond for the pi with its decode, the bias block and the divider load.
     - The decode runs alone with a 20 ps maximum step and only the cells' input gates as its load (1.25 CPU s a nanosecond), and the analog cores run once a step from a preloaded register: 482 CPU s at slow.
   * - The INL bench ran past 30 CPU minutes at slow and printed nothing.
     - It stepped the whole pi through its register and decode and held each code three register periods, 160 ns of simulation.
     - The bench drives pi_core with its selects from sources that follow the decode's map, holds a code 1 ns (2 ns at each quadrant's first code) and reads the last two clock periods. It runs in 344 CPU s at slow.
   * - The sign multiplexers' conducting devices had 0.31 V of Vce and the cascodes xqci and xqcq 0.28 V at slow.
     - Rail resistors from VCC held the multiplexers' collectors 0.29 V below their bases, which sit at VCC.
     - The rail resistors are removed. The 290 Ohm sign loads run from VCC with the same pole capacitor, so the swing and pole hold with no added current. The cores' smallest conducting Vce is 0.447 V at slow, 0.521 V at typ and 0.550 V at fast, read from a transient of the pi bench's deck at codes 0, 8, 16 and 40 with every node saved.
   * - Attempt: the cascode base raised by a sink on vbn (5 kOhm, 200 uA).
     - The tails gained 0.015 V at slow (0.412 to 0.426 V). Cold the sink's current fell 22 %, the cascodes dropped to 0.28 V and the sink reached 1.65 to 1.84 V of Vce.
     - Set aside. The cascode base comes from a resistor divider 0.68 V below VCC at slow and 0.75 V at fast.
   * - The always-on weight tails kept 0.415 V of Vce at slow and -20 C with the cascode base raised.
     - Below the raised cascodes the steering switches sit in saturation, and the tail gets VDD less the switch's Vgs.
     - 32 um switches: 0.454 V at -20 C and 0.461 V at slow. The gate drivers are unchanged, so the decode sees the same load.
   * - An 8-code jump at fast kicked an idle sign node to 1.61 V and the weight switches to 1.473 V, beyond the 1.32 V rating (open).
     - The raised cascode base and the wider switches couple more of the gate edge into the idle side.
     - 10 by 10 um cap_cmim on each idle sign node hold the sign switches to 1.345 V. Caps on ci and cq held the weights to 1.386 V but failed pi_inl at slow and were removed. Open for the weights on multi-code jumps; the lane holds its code and the trained loop moves one code at a time, and single-code steps are not yet read for ratings.
   * - The edge clock led the data clock by 1.81 ps at slow.
     - CKI drove ten clock pairs (the data samplers, the edge retime and the 5 GHz divider) and CKQ four.
     - A follower of its own on the I limiter clocks the divider and the edge retime: 1.42 ps. A tenth-current copy of it on the Q limiter balances the limiters' loads: -0.19 ps at slow on 8 codes with a 5 ps step in the spacing deck, -0.14 ps with 2.5 ps.
   * - The spacing deck through the real register, decode and samplers found no operating point at slow (NaN in xbias.xqin) with every tolerance, also with a bias block for each core.
     - Not found.
     - The spacing deck sets the selects by sources, models the samplers as clock pairs with the real divider, and gives the second core a bias block of its own.
   * - The cold headroom bench with the interpolator cores added found no operating point at 85 C (open).
     - Not found. It failed with KLU, rshunt, a bias block of its own, plain gear, optran, pivtol and pivrel, gmin and itl1, and separate clock inputs, while -20 C ran (latches 0.419 V, interpolator tails 0.471 V).
     - Open. The bench takes the clock tree alone, and the interpolator tails are read from the pi bench's deck.
   * - On a downward quadrant step the sign lagged its select by up to 118 ps at slow (15 to 16) and 94 ps (0 to 63).
     - One 0.5/1 um inverter drove about 70 um of sign gates on both cores, while each select drives about 14 um.
     - The last stage of the i sign driver is 1/2 um and that of the q sign 0.8/1.5 um: each sign now leads its select by 34 to 330 ps at slow, 22 to 236 at typ and 18.5 to 168 at fast. Both at 1/2 um overshot on 31 to 32 (1.695 codes of error); 0.7/1.6 and 0.8/1.5 um left 16 to 15 one code the wrong way (2.04 codes), since the cores turn their sign well after a weight cell.
   * - The analog step deck found no operating point from the old template's .ic on the bias lines and core nodes (NaN in the bias block and self-heating).
     - The decode outputs were left to the operating point.
     - The decode outputs are held at the old code by .ic as well.
   * - The fast lane counted the balancing follower's two tails beyond 1.6 V of Vce (1.665 V).
     - At a tenth of the current its series resistor dropped a tenth of the voltage, so the tail took the rest.
     - The follower's series resistor scales with the inverse of its current, the same drop at every size.
   * - The lane drew 218.36 mW at typ against the 215 mW row, with the 1.25 and 2.5 GHz latches reduced and the new follower in.
     - Each data and edge follower still ran at 2 mA a side, sized for the six clock pairs that it drove before the divider and the edge retime moved to a follower of their own.
     - The two cores' output followers run at 1.4 mA a side into their four clock pairs: 212.91 mW at typ, with the interpolators at 58.88 mW against 64.39.


Bias
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The current into the reference pin rose about 17 % from -20 to 85 °C.
     - The pin sat at an npn's Vbe, so the reference source's 20 kOhm shunt took about 10 uA more when cold.
     - An nmos diode at its zero-temperature-coefficient point takes the pin, which then moves 1.4 mV over the range, and mirrors feed the PTAT core and the threshold line.
   * - The vref sink reached 1.77 V Vce at the fast corner.
     - vref sits at VCC - 0.85 V with the sink's emitter near ground.
     - 3 kOhm in the sink's collector.
   * - Block benches that start from uic never reached their bias on the real block.
     - The bias lines take more than 40 ns to settle from zero (vbn_dig at 0.12 V after 40 ns).
     - The sampler, divider and demultiplexer benches start from their operating point, which converges with the real bias.
   * - The bias bench's transient stopped at the threshold code step at the slow corner, with gear integration and with a 0.25 ns step alike.
     - The step started from code 0, where the latch's feedback tail floats.
     - The bench steps the threshold code between 1 and 63.
   * - The unit currents of vbn_fe, vbn_ck and vbn_dig move 9 to 10 % across the supply range (open).
     - The pmos unit mirrors have 0.21 to 0.33 V of Vsd between VDD of 1.14 and 1.26 V.
     - Open.
   * - The Widlar device xqw conducts at 0.297 V of Vce at slow, largest Vbe 0.620 V (open).
     - Its collector sits on vbp, the PMOS diode's gate, which is only 0.395 V above ground at the slow process and 1.14 V, and its emitter sits 83 mV up.
     - Open. The Widlar current was turned onto vbp through a low-Vsg PMOS diode and a cascoded NMOS mirror: 0.503 V of Vce at slow and the units within 1 % at every corner, but the threshold and pulse decks of the model's block set then stalled at 'timestep too small' in xbias.xqfe and xbias.xqin, and at another corner the latch input drifted 0.107 mV before the pulse. Simple NMOS mirrors moved the units by 4 to 12 %, long devices slowed the start-up past the end of the supply ramp (2.52 us, and 2.375 V of Vce on the vref sink at slow). The bias is back on the old cell.

Bias and lane
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A servo-loop bias with a PTAT core and a Vbe core worked alone but gave ngspice no path to an operating point in the lane, from a supply ramp or a supply sweep.
     - Two feedback cores and three line servos with start-up branches have several states at low supply.
     - Replaced by a loop-free Widlar reference feeding pmos mirrors and diode-connected unit references.
   * - The supply sweep failed near 70 % of the supply with a 20 kOhm to 1 MOhm reference source.
     - The Widlar transistor saturates at low VDD and its base current pulls the pin down.
     - 10 kOhm in the Widlar base; the bench's reference source is 100 uA with 20 kOhm and 1 pF.
   * - ngspice finds no operating point for the whole lane, with either solver.
     - Balanced latches and the self-heating model's NaN defeat gmin and source stepping.
     - The lane bench sweeps all supplies and codes from 2 % to 100 % and starts the transient from the last point, each latch set to a definite state.
   * - The supply sweep failed at some step sizes.
     - Newton lands on a balanced latch's unstable branch.
     - The bench tried a fixed list of step sizes in order, until the sweep gave way to a supply ramp (below).
   * - KLU refused an .ic on a node between resistors.
     - OSDI resistors leave no diagonal entry that KLU can use.
     - Initial conditions are set only on nodes that a transistor stamps.
   * - The 1.25 GHz clock converter failed to start.
     - It took the divider's emitter-follower output, a Vbe below the collector level that it needs.
     - A CML buffer restores collector level ahead of it.
   * - The clock buffer's pair reached 1.75 V Vce.
     - Its input sits at clock level while its loads sit at VCC.
     - A cascode with its base near 2.1 V.
   * - The edge retime had 13 ps of hold against E0.
     - Every 1.25 GHz edge lies at the same phase modulo 200 ps, close to an E0 transition.
     - Two buffer and follower pairs delay its clock. The full lane then gave E0 setup of 22, 4.7 and 192 ps and hold of 171, 188 and 2.6 ps at slow, typ and fast, so the edge still lands on E0 at typ and fast. The window that keeps 30 ps on both streams is about 33 ps wide, narrower than the spread of a buffer chain over the corners. Replaced by a retime on CKI (below).
   * - The vref sink reached 1.77 V Vce at the fast corner.
     - vref sits at VCC - 0.85 V with the sink's emitter near ground.
     - 3 kOhm in the sink's collector (Bias).
   * - The edge samples came out one word ahead of their data bits.
     - The edge path has one 1.25 GHz stage fewer than the data path.
     - rtl/lane_map.svh states the lead of one word with the edge map, and the lane bench reads both.
   * - The data samplers sat on the latch's transitions with interpolator code 0.
     - Code 0 gives the I clock about 65 ps late, and the latch adds about 85 ps.
     - Interpolator code 20, which moves the data samplers by 62.5 ps to the middle of the bit.
   * - The edge retime on a buffered 1.25 GHz phase gave 4.7 ps of setup at typ, 2.6 ps of hold and 5 pairing errors at fast.
     - The edge streams change a quarter period away from every edge of the CKI divider chain.
     - Each edge stream takes a 5 GHz flip-flop on CKI and then its data stream's 2.5 and 1.25 GHz phases, and the buffers are gone. On 56-UI slices the worst retime point kept 96.6 ps of setup and 50.0 ps of hold at fast and 97.6 ps and 54.6 ps at slow, with no pairing error.
   * - With .nodeset on every latch, the supply sweep failed at every step size.
     - The sweep starts at 2 % of the supplies, where nodesets at full-supply levels lie far from any solution.
     - The sweep is gone (next row).
   * - The supply sweep failed at every step size at the slow corner, near 75 % of the supplies.
     - Newton lost the solution there (ngspice names the bias reference npn), and gmin stepping, source stepping and the transient fall-back all failed.
     - The lane starts from a gear transient that ramps every supply, the reference and the codes over 20 ns (30 ns since the row in the Lane threshold section) and holds them to 600 ns, where the bias lines have settled. Every latch and flip-flop then gets its state by .ic.
   * - The ramp failed at the fast corner with a 1 ns maximum step, and trapezoidal integration stalled it in the clock converter at typ.
     - Stiff start of the bias and converters.
     - Gear integration and a 0.5 ns maximum step, with 0.25 ns as the counted fall-back.
   * - The worst retime read 58 ps of setup at typ, against about 100 ps in steady state.
     - The interpolators' code registers held arbitrary values after the ramp and took the code at the first 1.25 GHz edge, which stepped every clock about 2 ns into the run.
     - Every cmos_dff starts holding the level its input has at the end of the ramp.
   * - The hysteresis latch started in whatever state the start left.
     - Nothing set it.
     - It starts, with every data latch behind it, in the state of the bit sent two UI before t = 0.
   * - The lane cost 10.4 CPU s a UI at typ with a 1 ps step (open).
     - 60 time points a UI at 2 ps, 3.6 Newton iterations a point and 26 ms of device evaluation an iteration; the two interpolators hold 1184 of the lane's 1598 sg13_lv devices.
     - A 2 ps maximum step (Lane time step) and bench loads cut to the next flip-flop's input inverters: 6.9 s a UI on a typical slice, 7.7 at fast and 8.1 at slow; open.
   * - Lane CPU 5.98 to 6.88 s a UI in CI against 4 (open).
     - The two interpolators each carried their own code register and decode, 520 sg13_lv devices that hold the same selects, since the Q core takes (Q, -I) at the same code.
     - One register and decode drive both cores: 1613 sg13_lv devices in the lane instead of 2133. The typical lane (``signoff sim signoff/lane.toml lane --corner typ``, machine shared) then took 6.26 s a UI, with 23.2 ms of device evaluation an iteration against 26 ms before, and every other figure as before; open.
   * - The typical lane stopped at 15.6375 ns with a time step too small in an interpolator core's npn13G2, with trapezoidal and with gear integration alike.
     - The 2 ps steps reached a CKQ edge's breakpoint 2.5e-24 s short of it, and ngspice took the remaining step as too small. A 1.5 ps maximum step, or any minbreak option, passed the same instant.
     - The lane's transient sets minbreak=1e-15.
   * - npn13G2 conduct below 0.4 V of Vce (open).
     - The hold and track pairs of the 1.25 and 2.5 GHz CML latches reach 0.37 V at typ, since their swing of 0.33 V comes close to a Vbe. The interpolator cores' cells sit at 0.21 to 0.36 V.
     - Open. 207 devices at typ, 264 at slow, 21 at fast (the interpolator cores) on lane slices.
   * - 14 sg13_lv devices beyond 1.32 V at slow, up to 1.329 V, all within the first 1.3 ns of the lane: the pmos stack nodes of the select cells xs2 to xs7 and the sign cells' gate-driver stack node, at -0.18 V.
     - The supply ramp leaves the code registers at their power-up code, and the lane starts them on the trained code by .ic while the decode starts at the ramp's values. The decode then switched at t = 0, and its rising inputs kicked the floating stack nodes past the supply.
     - The decode and the cells' gate drivers take their operating point from the registers instead of the ramp. A 4-ns slice of the slow lane reached 1.202 V at worst, and the whole slow lane gives 0 devices, with saturated 231 and edge phase -2.52 codes as before (the bench's measures on its waveform, since that run stopped in the dynamic search, next row). The slow operating point then takes 474 Newton iterations instead of 256. A code step that raises a select cell's second input while nh4 is high leaves its stack node floating in the same way, and no bench reads ratings across code steps (open).
   * - The slow lane of the row above stopped in the dynamic threshold search, with a time step too small at 0.246 ns in the bias block's xqin.
     - Not found. The search deck differs from the passing one only in pulse shapes taken from a slightly different lane waveform.
     - Open. The search decks do not retry with rshunt or a tighter tolerance as the block decks do.
   * - Lane CPU attempt: reltol 2e-3 instead of 1e-3.
     - A 3-ns typical slice from the clean-clone lane's own start took 6308 transient iterations against 6442, over the same 1795 time points.
     - Set aside: 2 % fewer iterations is far from the 35 % that the row needs.
   * - Lane CPU attempt: the two interpolators' registers, decode and gate drivers held by the code in the bench, each steering switch gate tied to its rail and the registers' clock load kept (1084 fewer sg13_lv devices).
     - A 3-ns typical slice took 93 CPU s against 210 s, with the same 6433 iterations. The whole slow lane (with the flop of the CMOS hand-over attempt 4) gave 4.04 s a UI against 6.46, every other figure as before, but its ramp needed the 0.1 ns step (timestep too small at 20.4 ns in xcvck.xtn at 0.5 ns), while the whole lane's ramp passes at 0.5 ns. Ramping the whole lane and running the transient held gave 4.18 s a UI with one ramp, on a machine at a load of 5 to 8.
     - Open. The bench was written for two interpolator instances, and it takes the decode out of the lane, which no other bench in the run reads.
   * - The slow lane's operating point took 218 s of the 1878 s of analysis time that ngspice reported in the clean-clone run, against 10 s at typ (open).
     - A NaN in the npn13G2 self-heating starts dynamic gmin stepping, 256 Newton iterations at about 0.85 s each.
     - Open.
   * - At the codes of the dark offset calibration (offset 32, threshold 19) the slow lane's eye width was 50.07 ps against the model's 64.58 ps, 28.98 % apart against the 20 % of eye_width_agreement, where it had been 9.00 % at offset 28.
     - The lane's transient took its operating point with every data latch holding one state, so each pair was heated on its held side alone (the hysteresis latch's output pair 13.2 and 1.2 K above ambient over the first pattern period, 5.6 and 2.5 K over the last). The latch output's crossings spread 49.9 ps in the first period, 41.3 ps in the second and 38.8 ps in the last 127 UI, while the latch input's mean and extremes stayed within 0.02 mV.
     - Each p and n device of a data latch starts at the pair's mean temperature rise at the end of the supply ramp. The slow lane then gives an eye width of 62.42 ps, 3.47 % from the model, and 0 errors in 256 bits (signoff sim signoff/lane.toml lane --corner slow).
   * - The slow lane stopped in its first dynamic threshold deck at 'timestep too small' in the bias block, after a self-heating NaN, once its 25-minute transient had run.
     - The latch-alone deck with its four samplers meets the self-heating trap that the block set's decks meet too.
     - The dynamic threshold decks take the block set's tolerance retries (rshunt, then reltol as well).


Statistical model
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Jitter tolerance 0 UIpp at the slow and fast corners, against 0.2 (0.28 at typ), before the attempts below.
     - The latch's amplitude errors alone give a BER of 6.8e-12 at slow and 8.9e-12 at fast, with Q of 6.44 and 6.16. At slow the timing also closes the eye: without the amplitude errors the tolerance would be 0.08 UIpp there, against 0.47 at fast.
     - Open.
   * - Noise at the latch input of 10.2 mV rms at typ, 8.8 mV at slow and 11.6 mV at fast (zero level), so Q stayed below 7.45 at every corner.
     - At typ the TIA input pair gives 8.1 mV, its signal and dummy devices alike, the LA 4.7 mV (mostly its first stage and its emitter resistor) and the HPF shunt resistors 1.4 mV. Shot noise adds 0.2 mV.
     - Attempts 2, 3 and 7 below. Q of the two failure modes is now 8.55 and 8.26 at typ, 7.80 and 8.10 at slow, 7.53 and 7.69 at fast.
   * - The model judged a pulse's miss half a UI after the crossing grid, where its loop never sampled: at slow, code 19, its locked loop sat 8.9 ps later, which moved Q miss and Q cross from 6.31 and 8.45 to 7.51 and 8.15.
     - Both failure modes were taken at each run's grid point plus half a UI, while the bang-bang loop parks anywhere in the gap between the two clusters of crossings that the one-UI runs open.
     - Both modes are judged at the instants that the locked loop visits, each weighted by its share of words, and the best code is found the same way (commit ebf1f3c). Model bench at slow on commit 0551eef: Q 9.062 and 8.645 at the logic's code 21, best code 22 at 8.807.
   * - The latch's delay against overdrive fell 11.1 ps per e-fold from 50 to 100 mV at slow, against about 1.8 in the lane over 83 to 137 mV, and gave 37.8 ps at 83 mV against 33.3 to 34.2 ps in the lane.
     - The delay deck drove the latch with steps that reach their overdrive in about 5 ps, and loaded it with 60 fF a side in place of the four clocked samplers.
     - The deck drives the corner's own single-bit pulse, scaled to each overdrive, into the latch with the lane's four clocked samplers on it (commit 12277a4). At slow the table gives 34.8 ps at 83 mV and 33.0 ps at 137 mV, 3.5 ps per e-fold. A pulse 3 mV past the static threshold turned the latch in one timing of the tests and not in another, so the table starts at 10 mV.
   * - Data-dependent jitter of 40 ps peak to peak at the latch output at slow, against 15 budgeted (24 ps at typ, 13 ps at fast).
     - The latch input crosses its threshold over a spread of 33 ps, since the diffusion tail shifts each pulse's baseline and the slow front end's edge is shallow. The latch delay adds 7 ps, falling from 94 ps at 3 mV of overdrive to 32 ps at 200 mV.
     - Open.
   * - Sampler window of 12.3 ps at slow, against 6 budgeted.
     - Clock-to-output pushout of the CML sampler, measured as a 10 % growth of its 9 ps delay at typ.
     - Open.
   * - The interpolator's quarter period spans 53.9 ps from code 0 to 16 at typ (54.4 at slow), so the edge clock sits 3.9 to 4.4 ps beside half a UI from the data clock.
     - Measured on the interpolating core with bench clocks a quarter period apart.
     - The model carries it as the spacing error between the data and edge clocks. Open in the core.
   * - The model's block decks stopped with a time step too small at an HBT's self-heating node, or the interpolator cores found no operating point.
     - The step control stalls at one instant of a latch flip, and the cores' operating point needs help.
     - A failed deck is rerun with a shunt on every node and then a tighter tolerance; the cores always run with the shunt.
   * - The block set cost 173 to 297 CPU seconds a corner, against 180.
     - Five interpolator cores and eight latch codes, retries, and the default tolerance.
     - Three interpolator codes and three threshold codes, reltol 2e-3: 125 s at typ, 155 s at slow, 168 s at fast.
   * - Attempt 1: 7 fF instead of 4 fF across the LA's first stage.
     - Model at slow: noise 8.3 mV, margin 56.9 mV, Q 6.60 (miss) and 6.80 (cross).
     - Set aside: the smaller pulse costs as much as the noise saves.
   * - Attempt 2: TIA input pair at Nx 8 instead of 5, neutralisation at Nx 10.
     - Model at slow: Q 8.28 and 8.00, noise 8.5 mV, margin 73.4 mV. The tia bench at slow gives 5.86 GHz and 0.42 V of tail Vce.
     - Kept, with the Rf change of attempt 3 for the headroom and bandwidth rows.
   * - Attempt 3: Rf moved toward the collector side and lowered by 7 %, to 1.66 kOhm.
     - Model at slow: Q 7.93 and 7.87, jitter tolerance 0.136 UIpp. Typ: 8.25 and 8.37, 0.377 UIpp. Fast: 7.57 and 7.447, 0.537 UIpp.
     - Kept. At 1.82 kOhm Q is 7.97 and 8.15 at slow and 7.87 and 8.07 at fast, but f-3dB falls to 5.78 GHz at slow.
   * - Attempt 4: TIA tail at 5 mA instead of 4 mA, loads shortened to keep their drop.
     - Model at slow: Q 7.79 and 7.60 with Rf at 1.82 kOhm. With attempt 3, the first-stage change of attempt 6 and a 230 Ohm HPF shunt, jitter tolerance 0.204 UIpp at slow but Q 6.75 and 6.31 at fast.
     - Set aside: the fast corner loses Q, and the pulse deck fails its start check at typ and fast.
   * - Attempt 5: HPF shunt at 350 and 250 Ohm instead of 294 Ohm, on attempt 3.
     - Model at slow: Q 7.82 and 7.36 at 350 Ohm; 7.80 and 7.96 with 0.145 UIpp at 250 Ohm, but 7.26 and 7.30 at fast.
     - Set aside: 294 Ohm stays.
   * - Attempt 6: LA first stage at twice the current with half the emitter and load resistors.
     - Model at slow: Q 8.11 and 7.87, noise 7.9 mV, jitter tolerance 0.160 UIpp; with a 250 Ohm HPF shunt 0.173 UIpp.
     - Set aside: the pulse deck fails its start check at fast, and 15.7 dB of LA gain is short of the plan.
   * - Attempt 7: 5 fF instead of 4 fF across the LA's first stage, on attempt 3.
     - Model at slow: Q 7.80 and 8.10, jitter tolerance 0.122 UIpp. Typ: 8.55 and 8.26, 0.366 UIpp. Fast: 7.53 and 7.69, 0.538 UIpp.
     - Kept. Jitter tolerance at slow stays open: the eye there loses 37 ps to data-dependent jitter and 12 ps to the sampler window.
   * - Drift Q 6.30 against 7.45 on attempt 7, up from 5.53 (open).
     - Trained cold and run hot at the slow process, the smallest pulse's margin falls from 91 mV to 50 mV at threshold code 26 (drift bench).
     - Open. The pulse falls faster with temperature than the threshold DAC's unit.
   * - Eye width 0.78 ps from the model against 54.1 ps from the lane at slow, at the logic's codes (offset 28, threshold 16), so the eye width agreement is 98.6 % there (open).
     - The model's latch output crossings spread over 99 ps about a UI grid anchored on the first crossing; at an offset of about -21 mV the rising and falling crossings move apart, and those that fall more than half a UI from the anchor wrap to the other side.
     - The grid takes its phase from the circular mean of all the crossings, as the lane bench's measure does. Evaluated again on that run's slow parameter file at the same codes, the model gives 47.5 ps, 12.2 % from the lane. The offset that the logic finds is open in the Logic section.
   * - The model fault (HPF shunt at a quarter of its value) went uncaught: at fast the model bench found no error-free threshold window and exited, so model_q_min had no figure.
     - Training raised an error where no threshold code reached the window's Q of 4.75.
     - Training takes the code of the best Q where no code is error-free, and the bench prints the window's width in codes, 0 there. With the fault the model bench at fast prints model_q_min 4.689 (signoff sim on a patched copy).
   * - The model's holds ran into the next pulse, so it counted the next legitimate transition as a near crossing: a worst hold distance of 69.6 mV at typ, code 27, against 85.6 mV in the transistor lane, and 7.5 mV on the short channel at code 43 against at least 101 mV.
     - Each hold ended at the next transition plus the time the pulse takes to reach a tenth of its peak, by when a large pulse is well on its way to the opposite threshold.
     - Each hold ends at the last data sampling instant of its run less half the sampler window, in the model and in the lane bench alike. On the typical lane run of commit 1203513 (codes 31 and 27) the lane's smallest hold distance is 96.01 mV and the model's 97.55 mV, 1.61 % apart.
   * - The bit-level model added its noise after the LA's curve, the statistical model scaled it by the curve's slope.
     - A .noise run of the typical front end with a DC shift at the LA input gave 0.996, 0.984, 0.964, 0.931 and 0.885 of the undriven noise at 50, 100, 150, 197 and 243 mV of output, against slopes of 0.995, 0.983, 0.960, 0.927 and 0.878. Shifts of 36 mV and more at the input found no operating point.
     - The bit-level model scales its noise by the slope too.
   * - The statistical model's miss mode carried neither the latch's delay against overdrive nor the sampler window, which only the bit-level model's decisions carried.
     - The block simulations give a latch delay of 69.5 ps at the smallest overdrive to 25.2 ps at the largest at typ (94.1 to 31.7 ps at slow) and a sampler window of 3.8 to 12.3 ps, so a weak pulse turns the latch output after the run's first sampling instant.
     - A miss is now the chance that the noise keeps the latch input below the bound at every sample where a crossing would still turn the output in time, integrated over the noise's correlation (Genz's method on a fixed Sobol set). At slow this lowers the best Q at zero offset from 8.43 to 7.06 (code 16), open under model_q_min.
   * - The bit-level model took a pulse's overdrive as the largest noisy value in the UI after its crossing, which shortened the latch delay of every noisy crossing.
     - A transistor run of the latch alone (typ, code 27, a step 8 mV above the threshold) showed that a 16 ps, 20 mV blip after the crossing gains 8.4 ps of the 21 ps that a step to 28 mV gives, and a 6 mV dip loses 3.8 ps.
     - Both models take the noiseless overdrive, with the noise held at the crossing.
   * - The bit-level model's latch input carried 2.9 mV of DC at typ on the long channel.
     - The single-bit response is cut after its tail, and the cut tail's area stayed in the sum.
     - The cut area is removed, as in the statistical model.
   * - A first count of the bit-level model's errors against the statistical model's expected counts was 3 to 5 times off on misses.
     - Besides the causes above, crossings were found only at samples, and each transition was paired with the first flip after it, which can be the one before it since the front end lags by more than a UI.
     - A crossing first seen at a sample is taken half a step earlier, as in the bit-level model, and each transition is paired with the flip of its direction nearest its pulse's peak. At typ and fast both modes agree within 99.9 % Poisson bounds at the window's edge codes and beyond (tests/test_model_agreement.py, 102256 bits a code).
   * - At slow the bit-level model counted 23 crossings at threshold code 3 where the statistical model expected 44.1 over 102256 bits, and 9 at code 4 against 16.6.
     - Not confirmed. The first guess was that in runs of four or more bits whose closest approach lies mid-run the latch flips back before the next sample, which the statistical model leaves out.
     - With the parameter files of commit 0551eef, whose latch delay comes from lane-shaped pulses, the slow case holds within the Poisson bounds, and the comparison test runs it as an ordinary case. The cause was not traced further.
   * - The bit-level model, on which the logic trains, set its edge samplers exactly half a UI after its data samplers and sampled without random jitter.
     - The phase table keeps the spacing error between the data and edge cores apart, and the 0.01 UI rms of random jitter lived only in the statistical model's timing.
     - The edge samplers sit the measured data-to-edge spacing after the data samplers, and with noise on every data and edge sampling instant carries 0.01 UI rms of random jitter from its own seeded generator. The noiseless latch output's crossings spread within 0.25 ps of the statistical model's at the threshold window's edges and centre at every corner, in the model comparison test on the committed parameter files.
   * - Judged at the statistical model's loop instant, the bit-level model counts 79 crossings at threshold code 3 at slow over 102256 bits in the model comparison test on the committed parameter files, where the failure modes expect 41.6 (99.9 % Poisson bound 64), and 28 at code 4 against 17.1 (bound 32). Noise seeds 11 to 14 give 68 to 82 and 28 to 36. Misses at slow, and both modes at typ and fast, agree within the 99.9 % Poisson bounds (open).
     - At slow the loop's mean data instant lies 61.9 and 61.3 ps from the grid at those codes, so runs' last bits also err when the next crossing comes early. The statistical model's timing puts 12.5 and 4.7 such errors there, and the bit-level model's earliest tenth of crossings has a heavier early tail than a gaussian of its own 4.3 ps rms (0.1 % quantile -17.2 ps against -13.3 ps at code 3), where the statistical model takes a gaussian of 4.2 ps.
     - Open. The comparison test keeps slow as a strict expected failure with these figures.
   * - Eleven latches with their bias blocks in one threshold deck stalled on an HBT with a time step too small at every tolerance, at typ.
     - The step control stalls on one latch's flip while the others hold.
     - The threshold table is measured in three decks of three latches, at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63, in 28 CPU s at typ against 7 s for the three codes before.
   * - The threshold table held codes 0 to 7 at code 8's value, so in the bit-level model the latch was no comparator at code 0, where the offset calibration runs, and the threshold search saw no crossing slope below code 8.
     - The table was measured at codes 8, 32 and 63 only and interpolated with its ends held.
     - The table is measured at nine codes from 0 to 63.

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Icarus 13 could not read the edge map.
     - It supports neither unpacked nor packed array parameters, and the map is an unpacked array.
     - The bench writes the map out as scalar parameters into its build folder from the same file, and Yosys reads the file itself.
   * - The RTL cost 2.2 ms a clock cycle in Icarus.
     - Bit-by-bit loops in combinational blocks for the population counts and the stream order.
     - $countones, vector expressions and generate loops of assignments, 0.13 ms a cycle.
   * - The bit-level model ran four times slower inside the bench than alone.
     - OpenBLAS threads spun on a shared machine.
     - The benches run numpy with one thread.
   * - pi_code moved 3 codes peak to peak on the noiseless model.
     - The sampler window resolved edge samples at random, which made the noiseless run noisy.
     - The window resolves at random only when noise is on; 1 code peak to peak.
   * - Lock failed beyond 100 ppm.
     - The threshold search ended with the frequency integral at half the offset, and the loop slipped cycles in tracking.
     - The first acquisition of the search runs with twice kp and four times ki.
   * - The codes held on entering tracking lay up to 4 codes from the settled lock point.
     - The threshold search ended as soon as it had set the window's centre, while the CDR was still pulling in.
     - The search waits 64 words at the centre before it reports done.
   * - The offset calibration ended 3 to 4 codes from the code of zero offset at typ and slow (offset code 29 and 28, about -15 and -21 mV at the latch input), and on it at fast (31).
     - The training bench sent PRBS7 from the start, while the calibration is made dark. With data on, the ones count measures the pattern's balance, which moves by about 4 counts in 512 between codes 28 and 32 at slow, within the counting noise.
     - The training bench keeps the input dark until the calibration ends, then turns the PRBS7 on. The calibration now ends on code 32 at every corner on the long channel.
   * - The short-channel lock case ended in halt after 4217 words on the parameter files made with the extracted TIA (fast corner).
     - The threshold search only ever measured at its start code (16), and the short channel's window at fast now lies above it; each miss at the start code began the same acquisition again until the time-out.
     - A miss at the search's origin moves the origin 8 codes up, wrapping past 63, and the legs run from there. The case locks after 1509 words on a window of 25 to 63 (code 44), and unit cases hold a window above the start, one reached by the wrap, and none at all.
   * - The PRBS checker's first form with registered slice counts took the first of eight all-zero words as clean and counted 80 errors in all of them in Icarus.
     - Not found beyond its place: $countones of an indexed part-select, assigned to a packed array in a procedural loop inside the clocked block.
     - The slice counts are continuous assignments in a generate loop, and the clocked block registers them as a whole.
   * - The register stages that close setup add one word to the CDR loop's latency, two words in all. On the long-channel parameter files in model/corners, the model's jitter tolerance at 10 MHz fell from 0.1477 to 0.1451 UIpp at slow and from 0.3953 to 0.3938 UIpp at typ.
     - The phase moves on the strobe after the one that counts the vote: the count, the selection of the integral and the limited steps, and the phase's addition take a clock each.
     - Open. Working out the three phase candidates from the registered integral candidates, so that the vote only selects one a clock after its count, would give one word back if that path meets setup at slow.
   * - The threshold search settled on the centre in codes of its window, 1 to 5 codes from the code at which the two failure modes balance on the long channel, and at 15 to 44 on the short channel, where the balance lies at code 63.
     - The window's edges lie where 8 words first show an error, near a BER of 1e-3, and the centre of two such edges is not the balanced point when the two modes change at different rates or when the window is clipped at code 63.
     - The search counts errors at the window's edges, converts the counts to Q and meets the two sides' lines (Logic in the datasheet). The short channel now ends on 63 at every corner and seed. The balance row misses at typ (0.353) and slow (0.747) in the make params run, open under threshold_balance.
   * - A first form of the new search, with least-squares slopes, a 20-bit divider and a multiplier, came to 3080 generic cells for the search alone.
     - Each side's fit was built as arithmetic in parallel.
     - Slopes from each side's end points, a shift-and-subtract divider with a 3-bit divisor and a meeting point found by stepping the lines' gap a quarter code at a time: 1727 cells mapped, against 367 for the old search (lane_logic 6816 cells against 5485 in Yosys).
   * - Three unit cases ended at the top of the window (42 instead of 21, 63 instead of 57, 44 instead of 35).
     - A signed and an unsigned operand were compared in the search's last step.
     - Both operands are signed.
   * - With the slopes always used as weights, slow seed 3 went to code 15 on a miss slope of 0.11 against 0.30 Q a code, and a variant that skipped one count let a flat stretch give a 0.03 slope that sent fast seed 1 to 42.
     - A slope from counts at codes one apart is coarser than the slopes' real difference.
     - The weights apply only where both sides hold three or more consecutive points, both slopes are at least 0.125 Q a code and one is more than twice the other.
   * - At -200 ppm a slip of the CDR during the counts (60 and 51 errored words at codes 18 and 19) sent the code to 12, and the lock range fell to 175 ppm.
     - The slip's errors were taken for a failure mode.
     - A count above 48 of 128 at a code that the walk found clean restarts that side once the CDR has settled; the lock range is 225 ppm again.
   * - On the short channel at fast, seed 2, the search stopped at 25 on one stray crossing error.
     - The start code lay on the crossing side's edge.
     - Errors that fade outward again are taken for the other mode, and the walk goes on; the search ends on 63.
   * - Fed the statistical model's expected errored words per code, the search's own arithmetic returned 19 at slow where the best code was 16, and 26 at typ against 25 (design review, finding 52).
     - Its points lay at Q 2.3 to 3.3, where each side's slope differs from the slope near the balanced code, each line ran through its side's end points, the slope gate replaced two slopes within a factor of two by their mean, each count began 4 words after its code change while the CDR's sampling instant follows the threshold over 11 interpolator codes at slow, and a lower side clean at code 0 took an invented point.
     - A least-squares line through up to five counts of 256 words a side, each count 32 words after its code change, the upper side's share of the two slopes' sum held between 0.42 and 0.58, a start code clean over the last 64 of its 256 locked words, and counts 4 codes either side of the chosen code (Logic in the datasheet). On the statistical model's expected counts the search of commit 798c393 ends within one code of the best code for 97, 88 and 100 % of 40 noise seeds at typ, slow and fast, and on 63 at every seed on the short channel (``make search-spread``). Trained on the bit-level model from the committed parameter files (benches/logic/train.py, noise seeds 1 to 6) it ends on 30 at typ, 21 or 24 at slow and 30 to 32 at fast, against best codes 31, 22 and 31, so threshold_balance stays open.
   * - The search with least-squares lines comes to 2972 cells in Yosys's generic synthesis at commit 2b14072, against 1874 for the search with end-point slopes (lane_logic 7785 cells against 6685).
     - The 17-bit shift-and-subtract divider, the 240-entry Q table and the products of the fit and of the bounded share.
     - Kept. The products are by constants or by the 3-bit point count.
   * - With its own least-squares slope on each side, the logic trained on the bit-level model ended on 24 at slow over 6 noise seeds (best code 22), and at -20 C on the slow process on 27 to 29 (best 27), where drift_q_min read 6.804 against 7.45 once run at 85 C (drift bench at slow, single-corner run of commit eccba93).
     - Near code 0 at the slow process the crossing side's counts flatten, 21, 25, 52 and 70 of 256 at codes 3 to 0 at -20 C and 34, 63 and 89 at codes 2 to 0 at 85 C, so its slope comes out at 0.20 to 0.22 of Q a code against 0.27 to 0.30 on the upper side, and the lines meet high. The bit-level model sees fewer errored words there than the statistical model's expected counts give (89 against 124 of 256 at code 0 at 85 C) and adds timing errors of runs' last bits (Statistical model).
     - A side cut short of five points by code 0 or code 63 takes the other side's slope. Trained on the bit-level model, seeds 1 to 6, the logic ends on 21 or 24 at slow and on 25 or 26 at -20 C. Giving every side that reaches the range end the other side's slope ended typ on 26 at 2 of 6 seeds, whose crossing side reached code 0 with five points, and taking a slope of a side's own only from four points or more ended typ on 25 at one seed, so neither was kept.
   * - The flow's first run of the least-squares search missed setup at slow by 0.0967 ns, from the error count through the Q table and the product of Q and the point's index into the fit's sum.
     - The product followed the 240-entry table within the same clock.
     - The fit adds the registered sum of Q to a second sum at each point, which gives the same slope without a product (Logic in the datasheet), and the share's bounds are registered a clock before they are applied.
   * - Extrapolating each side's line in threshold volts through the DAC table, in a Python form of the search's arithmetic on the statistical model's expected counts (200 noise seeds a corner, not committed), put the code 1.5, 0.7 and 0.5 codes below the best on average at typ, slow and fast, against -0.2, +1.0 and +0.6 with the lines in codes.
     - Q against threshold volts is no straighter than Q against code. On the typical long channel the crossing side's Q rises 0.074 to 0.093 a millivolt between codes 2 and 12 and 0.082 between codes 20 and 31, while the DAC steps 3.1 mV a code below code 8 and 3.65 above.
     - Not kept. The lines stay in codes and the logic holds no DAC table.
   * - Deeper counts did not move the slow corner's code. With each count capped at 160 or at 128 of 256 words instead of 240, so that the points lie at Q 3.0 to 3.9, the logic trained on the bit-level model at slow ended on 24 or 25 over 8 noise seeds each, as with the cap at 240 (copies of the RTL with the cap changed, not committed). In the Python form of the arithmetic, counts of 1024 and 4096 words cut the spread of the code at slow from 1.2 to 0.8 and 0.6 codes, but left its mean 1.1 to 1.2 codes above the best.
     - The offset of the slow corner's code is not counting noise. The bit-level model's counts at the lowest codes include the timing errors of runs' last bits, with the loop's data instant 61.3 to 61.9 ps after the crossing grid at codes 3 and 4 (Statistical model), which raise the crossing side's line.
     - Open under threshold_balance.
   * - Holding the upper side's share between 0.375 and 0.625 instead of 0.42 and 0.58 put the logic, trained on the bit-level model over 6 noise seeds, on 25 or 26 at slow, 32 at typ (Q 0.255 below the best code's) and 30 to 32 at fast (copies of the RTL, not committed).
     - On the statistical model's expected counts, least-squares slopes at the window's edges give the upper side a share of 0.58 at typ and 0.54 at slow, while lines through the best codes need about 0.59 and 0.51, so no fixed bound serves both.
     - Not kept.

Offset trim
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - No operating point with the four samplers on the latch output, neither from scratch nor from node sets taken at the end of a supply ramp (open).
     - Not found. It fails as soon as one sampler's master tracks, and the npn13G2 model reports a NaN in its self-heating. The same sampler converges when ideal sources drive its input.
     - The bench loads the latch with the samplers' estimated 60 fF a side, as the model's latch decks do, so the tracking inputs' base currents are left out. Open.
   * - Attempt: the lane's four samplers on the latch output with every master tracking, their clocks held at VCC-1.15 and VCC-0.85 V through 50 Ohm as the demultiplexer's are in the sampler bench. As the bench runs it, the code run failed in samples 1 and 15 with all three of its tolerances, and with node sets on the slave outputs in samples 2, 3 and 15.
     - A gdb breakpoint in ngspice's temperature limiter showed the NaN. The limiter lets a thermal node move about 100 K an iteration, and Newton drove the thermal nodes of devices that carry almost no current past -300 K within three iterations, among them a tracking master's hold pair and a holding slave's track pair. Below 0 K the model's temperature terms are NaN, and every fall-back of ngspice starts again from that state or from junction guesses. From scratch the operating point also leaves holding slaves balanced at 0 V, and a node set that includes the thermal nodes brings on the NaN even from the exact solution.
     - A 300 ns supply ramp with the samplers, as the lane bench starts, leaves the slaves latched, and node sets from its last state without the thermal nodes converge at once. The code run, started from ngspice's transient operating point, still failed on its step across the threshold in samples 2 and 15. It was therefore left without the samplers, and only the residual sweeps were loaded, from the ramp. In 27 of 30 samples the residual came within 0.006 mV of this bench's, but 3 failed at the start of the down sweep, and the 27 took 542 CPU s against 205 s for 30. One triangular sweep in place of the two still failed in sample 24 and needed the tolerance retry in three of six samples. Set aside, open.
   * - An operating point from scratch at each of the 64 codes took about 2 CPU s a code, and failed at some codes.
     - Every one needed gmin stepping.
     - One swept source steps the code, so that each code starts from the last code's solution, and the residual sweeps start from node sets at the found code.
   * - The code sweep failed in one sample of 30 on the step from code 31 to 32.
     - All six DAC switches move at once there.
     - The sweep steps the code in Gray order, one switch a step.
   * - Ramping each bit over half a code, with the code swept in quarter codes, took 63 CPU s on the nominal deck and needed gmin stepping at 14 points.
     - The half-switched DAC states are harder for Newton than whole steps.
     - Set aside.
   * - A transient bench in the lane's manner, a supply ramp then code steps and a slow ramp of the test source, took 100 CPU s a sample, and the latch output changed sign six times in one slow ramp.
     - The bias lines and vref had not settled 60 ns after the ramp.
     - Set aside for the DC sweeps.
   * - The residual reached 6.85 mV against the 3 mV design target, and averaged 3.17 mV over the 30 samples.
     - The search kept the last code short of zero offset, so the residual lay anywhere within one DAC step, 4.8 to 6.8 mV across the samples.
     - After its six trials offset_cal counts at the other code of the pair either side of zero and keeps the one whose ones density lies nearer half. The offset bench gives 3.09 mV at worst and 1.66 mV mean (signoff sim signoff/lane.toml offset --corner typ), one sample above 3 mV, a near tie.

TIA layout
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - LVS refused the TIA schematic.
     - The estimated wire loads are ideal capacitors, which no layout can match.
     - The estimated wire loads are removed, and the extracted capacitance takes their place.
   * - DRC found pSD spacing errors between the sink and tail devices and their emitter resistors.
     - The implant of each device ended 0.2 um from its resistor's.
     - The implant is drawn across the gap.
   * - DRC found Metal2, Metal3 and Metal4 areas under the minimum.
     - The inner pads of the kit's via stacks are 0.29 by 0.2 um.
     - Each inner pad is drawn 0.6 by 0.26 um.
   * - The extracted netlist named the two tail emitter nets emitter and emitter\_, so the tia bench could not probe tailsrc1.
     - The two tail halves are symmetric, and the match kept no name for nets without a label.
     - The inner nets that the benches probe are labelled in the top cell.
   * - Extracted TIA at 5.92 GHz at slow, under the 6 GHz target (open).
     - The npn13G2 cells' own metal puts about 7 fF on each collector node (about 1 fF to the emitter and 1 fF to the substrate per device), and the wiring adds about 7 fF more, against the 5 fF estimate.
     - Narrowing the Metal3 collector ties and the inp bar to 0.3 um took 0.4 fF off colp and gained 6 MHz. Open.
   * - Attempt: the follower legs of Rf at 12.5 um instead of 14 um, which lowers Rf by 3.5 %.
     - Extracted tia bench at slow: 6.04 GHz, 0.464 V of tail Vce, 1664 Ohm. Model bench on it: Q 7.98 and jitter tolerance 0.068 UIpp at slow, Q 7.58 at fast, against 8.43, 0.148 UIpp and 7.83 with 14 um.
     - Set aside: the model loses more Q and jitter tolerance than the 2 % of bandwidth is worth. The 14 um legs stay.

Lane threshold
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first staircase of lane-shaped pulses took 34 CPU s for 4.2 ns of search, with 6950 time points.
     - Every point of a PWL source is a breakpoint that cuts the step, and the pulses were written on the lane's 2 ps output grid.
     - The pulses are written on a 5 ps grid with a 5 ps maximum step, 13.6 CPU s for the same span. At threshold code 16 the search gave the same thresholds within 0.01 mV with a 1 ps step.
   * - The first search took 4 runs and 133 CPU s at threshold code 16.
     - Its span began 2 mV below the static threshold, and the dynamic threshold lay 2.8 mV below it, so the span was widened twice.
     - The span runs from 9 mV below to 15 mV above the static threshold, and the search takes 2 runs.
   * - Refining a polarity already found within 1 mV flipped the latch at every height of a 0.16 mV span, including the height that had left it in the round before.
     - Not found. The flip height moves by a few tenths of a millivolt from one transient to the next.
     - A polarity is refined only until it lies within the resolution.
   * - The fast lane of a clean-clone run stopped in the dynamic search after five rounds, with no figure printed.
     - A pulse of 111.28 mV flipped the latch in the first transient and left it in the second, so each round moved the span away from the last one.
     - The search keeps every pulse of its rounds and takes the highest peak that left the latch and the lowest that flipped it over all of them. Where the two cross, the highest peak that left the latch is the threshold, the side that gives the smaller margin. Run again on that lane's saved waveform, it ends in two rounds at 111.28 and 111.29 mV.
   * - The dynamic search costs 88.6 CPU s at typ inside the lane, against about one minute.
     - Two transients of 7.8 ns with the four samplers clocked as in the lane.
     - Open. With the sampler clocks held, two samplers tracking and two holding, the thresholds came out within 0.01 mV for 63.6 CPU s against 76.6 s with clocks, on the same typical waveform.
   * - The lane's supply ramp failed at typ at both steps, at the codes that training now gives (offset 31, threshold 27, interpolator 60), with a NaN in the self-heating of xlane.xcvck.xtn, at 15.2 ns with the 0.5 ns step and at 144.1 ns with the 0.25 ns step. The same deck failed at the same instant with the schematic TIA and with the default solver instead of KLU.
     - Not found. The bias block starts only 90 to 100 ns into the ramp, and the whole lane powers up then.
     - A third ramp with a 0.1 ns step finishes the 600 ns in 656 CPU s, but the lane then starts on its third attempt. On the same deck with the 0.5 ns step, rshunt=1e10, gmin=1e-11 and minbreak=1e-15 each failed at the same instant, and a ramp over 30 ns instead of 20 ns ran through in 142 s. The supplies now ramp over 30 ns, and the 0.1 ns step stays as the last fall-back.

Logic flow
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The flow's first synthesis step stopped at the SDC: din_delays.tcl was not found.
     - The flow reads a copy of the SDC from its results folder, so a path taken from the script's own folder points there.
     - The SDC finds its files through LANE_FLOW, which the flow's configuration sets.
   * - The first floorplan step spent minutes in timing repair on 584 failing endpoints, with the worst setup slack at -5.7 ns at slow.
     - The repair works through every failing endpoint, and the RTL's longest paths are far beyond what resizing can mend.
     - TNS_END_PERCENT = 10 bounds the repair to the worst tenth of the endpoints.
   * - With 3.2 ns budgets on each side, the register read from addr to rdata missed setup by 1.5 ns at slow.
     - The read is combinational, so the input and output budgets share one period and left it no time.
     - The register port's budgets are 2.0 ns on each side, which leaves 2.4 ns for the read.
   * - From the floorplan on, the first run timed and repaired without the 5 % derate and the inputs' driving cell.
     - The flow passes its constraints between steps through write_sdc, which drops set_timing_derate and set_driving_cell.
     - flow/rc.tcl, the flow's LAYER_PARASITICS_FILE, applies flow/derate.tcl after each step has read its SDC.
   * - The first corner report stopped: sta::find_corner and report_worst_slack -corner do not exist.
     - This OpenROAD's timer names its corners scenes.
     - The report takes each corner's worst slack from find_timing_paths -scenes.
   * - Setup fails at the slow corner (-5.94 ns) on 52 endpoints: the clock and data recovery's update to its phase and integral registers and the PRBS checker's error count and word flags.
     - Each path runs through 32-bit or 128-bit population counts and chains of additions and limits in one 6.4 ns clock, about 12 ns at the slow Liberty corner for the phase update.
     - Register stages in the RTL, each one clock of the two a word takes: the CDR's vote counts, then its integral and steps, then its phase; the checker's 16-bit slice counts, then its flags, then its error count; the offset calibration's ones, then their sum. Worst setup slack at slow 0.198 ns on the routed layout.
   * - The flow takes 89 CPU minutes, against an aim of 12.
     - Detailed routing takes 55 of them, 5.5 of which go to pin access, which global routing repeats. The clock tree and global routing steps take 27, mostly in timing repair against the failing paths above.
     - With setup met, the clock tree and global routing steps take 8.4 minutes, and the flow 85. Detailed routing still takes 70.5: its first three iterations route every net, its pin access repeats that of global routing, and an antenna repair after it starts a second pass with its own pin access, about 10 minutes more. Open.
   * - Attempt: CORE_UTILIZATION 35 and PLACE_DENSITY 0.5 instead of 45 and 0.6, so that detailed routing would converge in fewer iterations.
     - The first iteration ran at the same pace, 60 % of it in 5.3 minutes against 5.5 at 45 %, and the register read missed setup by 0.03 ns after global routing on the larger die.
     - Set aside. The die stays at 45 % and 0.6.
   * - With the register stages in place, the register read from addr to rdata missed setup at slow by 0.36 ns after the clock tree and 0.04 ns after global routing.
     - Its 2.3 ns leave little for the wire between the pins and the read multiplexer, and repair worked on the worst tenth of the failing endpoints only, to zero slack.
     - The register port's pins share the left edge (flow/io.tcl), and repair works on every failing endpoint and aims 0.1 ns past zero (SETUP_SLACK_MARGIN), +0.072 ns after global routing. The floorplan's repair on wire load models is left out (REMOVE_ABC_BUFFERS).
   * - Detailed routing still took 32 of the flow's 39 CPU minutes in a run of ``.venv/bin/python -m flow.bench`` alone on the machine (the flow took 61 in the clean-clone run of .ci/run on commit b2cdd89, on a slower machine). Its first three passes each met 1189 to 3141 violations, all shorts and spacing faults on Metal2, and each rerouted every net.
     - Every via from a cell pin lands on Metal2, but global routing counted 70 % of Metal2's tracks as free for wires, so it sent more wires through the pin rows than the detailed router could fit beside the vias.
     - Global routing counts 30 % of Metal2's tracks as free for wires (flow/fastroute.tcl), and 70 % of the other layers' as before. Routed again from the same clock-tree database, the first pass met 1670 violations instead of 3046 and the router reached zero in its fourth pass. In the whole flow detailed routing then took 17 CPU minutes and the flow 23.2, with 0 violations and every slack met.
   * - The tree bench at slow did not finish within its 15 minutes when flow/din_delays.py ran it, so the din delays stay provisional.
     - The tree bench's run time at slow.
     - The tree bench now takes 6 to 7 CPU minutes a corner (CMOS trees), and flow/din_delays.py runs its two corners at once: 3.383 ns earliest at fast and 3.730 ns latest at slow.

CMOS trees
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first tree bench took 484 CPU s for one of its eight start states (39 ns), about 64 CPU minutes a corner.
     - The sg13_lv model costs about 13 us for each device and Newton iteration (a chain of 1000 inverters measured the same), the deck held about 1600 devices, and ngspice keeps a step of about 16 ps throughout, since some clock edge is always moving.
     - The older bit of each 1:2 stage is passed on by a latch instead of a third flop (448 devices a tree instead of 542), the eight load trees keep their first clock inverters and the gates behind them (57 devices instead of 330), every flop and latch starts from .ic (160 operating-point iterations instead of 390), and each state runs 28 ns for two words a tree. A corner takes 1114 to 1322 CPU s, against the 4 CPU minutes aimed at. Open.
   * - Attempt: a 100 ps maximum step with reltol=5e-3 and trtol=20.
     - Half the time points and 28 % less CPU over 16 ns of the typical deck, but clock and output crossings moved by up to 65 ps.
     - Set aside. The bench keeps reltol=2e-3 and the 20 ps step.
   * - The first typical run of the tree bench stopped at the bench's 15-minute limit after five of its eight states.
     - A corner takes 18.6 CPU minutes.
     - The bench has 40 minutes.
   * - tree_power was not judged at typ, since 0.378 against a limit of 50 mW looked like a figure printed without its unit's prefix.
     - One tree with its share of div8 draws under 0.5 mW.
     - The bench lists power_mw in as_printed.
   * - The tree bench still took 1217 to 1322 CPU s a corner, against about 8 CPU minutes.
     - Each cmos_dff holds 24 devices, and each start state began with every flop and latch low and ran 15 ns before its first word.
     - The trees' flops and latches are clocked-CMOS stages on the tree's shared clock phases (12 devices a flop, 6 a latch, 242 a tree). Each start state replays the last 48 bits sent before t = 0 into every flop and latch and reads its two words at the first two ck156 rising edges after ck156 first falls, so a state runs 12.4 to 18.0 ns. The direct operating-point attempt is skipped (100 Newton iterations a state), and vntol=1e-4 with abstol=1e-10 save about 6 % of the transient's CPU with no crossing moved by more than 0.1 ps. A corner takes 356 CPU s at typ, 436 at slow and 358 at fast. The bench's time-out is 20 minutes.
   * - The first slow run of the shortened bench read only one word in start state 0.
     - Its runs stopped 1.4 ns after the ck1g25 source edge that makes the last word's ck156 edge, and at slow ck156 moves 1.8 ns after that edge.
     - Each run stops 2.2 ns after it.
   * - Attempt: a 30 ps maximum step.
     - 12 % fewer time points in start state 7 at typ, but ck156 and output crossings moved by up to 17 ps against the 20 ps step.
     - Set aside.
   * - Attempt: .ic on the clocked inverters' floating stack nodes, to spare the operating point its gmin stepping.
     - The slow operating point of start state 7 still needed gmin stepping, 518 Newton iterations against 526 without.
     - Set aside.
   * - 186 devices of the two simulated trees beyond 1.32 V at typ (87 in one, 99 in the other), the worst 1.644 V, counted by the tree bench on the clocked-CMOS trees.
     - Clocked-CMOS stack nodes float while both of a stage's clocked devices are off and take the clock edges' kick.
     - Every stage is a transmission-gate flop or latch with a clocked keeper: 0 devices at typ, slow and fast, 360 devices a tree.
   * - First rebuild at fast: 10 devices at 1.320 V.
     - A latch's stored node floats high during the 70 ps between c312b and c312, and the c312b edge kicks it 60 mV.
     - Stronger second-phase clock inverters, small clocked devices (0.3 um tgates, 0.15 um keepers) on large gate loads.
   * - Attempts on the input stage at fast: the input inverter's output overshot 59 mV; without the input inverters the master node overshot 67 mV (32 devices over); a 1.5/3 um load on it left the late-clock inverter output 52 mV over.
     - Each node that loses gate load takes the edge's kick.
     - The first-phase inverters at their old sizes with a lighter second phase: the worst tree device at 1.306 V.
   * - The slow corner then lost 5 bits in start state 0.
     - The input flop missed data that arrives about 40 ps before ck falls, since a rising master node through a 0.3 um tgate is too slow; a 0.6 um tgate PMOS and a lighter master did not help.
     - The input flop runs on a late copy of ck (ckd). At slow the ck625 edges that take its output fall only 23 to 35 ps before it changes, the tree's thinnest hand-over, against 157 to 166 ps at fast.
   * - div8's last cmos_dff put 1.322 V across xf2n at fast, and the retiming flops 1.3195 V.
     - The clock edges through the keeper tgate kicked k2 past VDD while cn fell below ground.
     - A gate load on k2: the tree bench reads 0 devices at fast, with the output times unchanged (3.401 to 3.461 ns after ck156).

Saturation count
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The lane counted 177 npn13G2 at typ, 231 at slow and 20 at fast as saturated in the clean-clone run of commit 5ebb078.
     - A device counted as conducting wherever its Vbe exceeded 0.5 V, three decades below its full current. The devices that left the count read 0.30 to 0.39 V of Vce only at Vbe of 0.57 to 0.66 V, and their largest Vbe is 0.846 to 0.896 V: at typ the demultiplexers (120), xrh (16), xrq (16), xdiv25 (4) and xdiv5 (1); at slow the demultiplexers (120), the samplers (32), the edge retime (48) and the dividers (8).
     - A device conducts within 60 mV of its own largest Vbe in the window. On the same waveforms the new rule counts 20 at typ, 23 at slow and 20 at fast: both interpolator cores' sign devices and cascodes at every corner (the sign devices at 0.212, 0.172 and 0.264 V), and at slow the bias block's Widlar device and the hysteresis latch's input tails.
   * - The rule as written counted the TIA's neutralisation devices.
     - Their base is tied to the emitter, so their largest Vbe is 0 and they sat within 60 mV of it.
     - A device whose Vbe never reaches 0.5 V is off.

Lane start
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The latch input's first UI differed from the same UI one period later by 242.10 mV with PRBS7, and a pattern opening with a 45-UI run of ones never raised the latch.
     - The supply ramp drove the photodiode with the average 128.8 uA, while its periodic state puts out 166.05 uA at t = 0.
     - The ramp ends at the periodic state's current at t = 0: 29.05 mV with PRBS7 and 28.05 mV with the opening run, and the latch rises at 0.89 UI and falls at 45.84 UI.
   * - A residual of 29 mV stays over the first 2 UI (below 0.81 mV after them).
     - t = 0 falls in the middle of an edge in both patterns, and a DC start cannot hold the TIA's lag behind that edge.
     - The short test allows 50 mV, half the 98 mV threshold at typ, so that a start pulse can neither flip the latch alone nor take half of the first pulse's margin.
