Design review
=============

The plan was reviewed before any design work by readers who had no part in it. Each finding below names a failing case, its severity, the fix taken into the plan, and the test or run that covers it. The last column says whether that test exists in the project now.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - test exists
   * - 1
     - With a dark input the latch freezes after offset calibration; all-zero words pass a self-synchronising PRBS checker, so the threshold search never times out.
     - high
     - A word with fewer than 16 transitions counts as errored, and the checker must be in step.
     - cocotb dark case with the model latch frozen at 0 and at 1; prbs_check unit cases with all-zero and all-one words.
     - yes
   * - 2
     - The pulse and noise budget misses BER 1e-12: the HPF's pulse efficiency is 0.35 to 0.47, shot noise was left out, and Q falls to 6.2 to 6.6 against the 7.45 that a continuous-time latch needs.
     - high
     - Budget rebuilt from the real pulse shape, TIA noise target 0.8 uA, LA bandwidth 8 to 10 GHz, HPF first cut 50 ps, offset target 3 mV, shot noise added per level, crossing-rate BER.
     - model bench (Q of both failure modes per corner); unit tests of the crossing rate and of the shot-noise term.
     - yes
   * - 3
     - One 2.5 GHz phase clocking both CML 1:4 demultiplexers samples D0 within a latch delay of its transition, and even bits can slip 2 UI against odd bits.
     - high
     - Every divider brings out both latch outputs, each retiming point takes the phase whose edge falls mid-bit, and at least 30 ps of setup and hold is kept.
     - lane bench rows retime_setup and retime_hold at every corner.
     - yes
   * - 4
     - The timing budget leaves out the latch's noise-to-jitter, about 2.3 ps rms, and adds to more than one UI.
     - high
     - New budget with 36 ps for random and noise jitter and 13 ps left; interpolator INL target 9 degrees.
     - model bathtub at the slow corner with 0.2 UIpp SJ; unit test of the jitter term.
     - yes
   * - 5
     - Ten reset-less divide-by-8 chains start in independent states, so the trees disagree on the word boundary.
     - medium
     - One div8 drives all ten trees.
     - tree bench from each of the 8 chain states.
     - yes, bench tree at every corner
   * - 6
     - One 1.25 GHz edge cannot keep edges 3 UI apart; half the votes would carry no phase information.
     - medium
     - The kept edges are adjacent, stated once in rtl/lane_map.svh, which the RTL, the model and the lane bench read.
     - lane bench row edge_pairing at every corner.
     - yes
   * - 7
     - A limiting amplifier in compression makes a linearly superposing model overstate the margin by 33 to 57 %.
     - medium
     - LA gain about 18 dB, linear to 600 mVpp; the model applies the measured transfer curve after superposition.
     - lane margin_error_pct at every corner; LA transfer sweep in the la bench.
     - yes
   * - 8
     - The threshold search has no upper edge on the short channel and a 6-bit increment wraps to 0.
     - medium
     - The code saturates at 0 and 63, and the range end is taken as the window edge.
     - thresh_search unit cases with windows [L, 63] and [0, U]; cocotb short-channel lock.
     - yes
   * - 9
     - Binary interpolator codes switch many bits at once and pass through far phases.
     - medium
     - The code is registered and decoded inside the interpolator, thermometer weights switch one cell a step, and a sign changes only at zero weight.
     - pi bench code steps across each quadrant boundary with skewed code bits.
     - yes, outside CI (make pi-steps)
   * - 10
     - One-code proportional steps make the CDR dither by 25 to 32 ps.
     - medium
     - Fractional phase accumulator with at least 4 fraction bits, proportional step at most 1/8 code, integral about 1/64 of it.
     - cocotb bench, pi_code peak to peak on a noiseless locked model.
     - yes
   * - 11
     - The lane costs several CPU seconds a UI; 450 UI a corner cannot fit CI.
     - high
     - KLU and a 2 ps maximum step with gear integration, the photodiode started at its PRBS7 periodic steady state, about 300 UI a corner.
     - the lane bench prints cpu_s_per_ui.
     - yes
   * - 12
     - Photocurrent drawn out of the TIA input starves the input device and overstresses it.
     - medium
     - The photocurrent flows into the signal input; Rt, bandwidth and noise are given at 128.8 uA.
     - tia bench at dark, average and one level; lane row ratings.
     - yes
   * - 13
     - sg13_lv DACs on CML nodes sit above their 1.2 V rating, silently.
     - medium
     - DAC currents are made at VDD and reach the CML through npn mirrors.
     - lane row ratings at every corner.
     - yes
   * - 14
     - No bench runs the hand-over from the retiming flops into the trees.
     - medium
     - The tree bench starts at the converters with their flops and drives the shared div8.
     - tree bench at every corner.
     - yes, bench tree
   * - 15
     - With fixed reference currents the offset DAC's LSB and range conflict across resistor corners.
     - low
     - DAC and tail currents track a replica rppd.
     - bias bench at slow and fast; offset and threshold sweeps at both.
     - the threshold rows hold at every corner; the la bench's offset step is 6.01 mV at typ and 6.17 mV at fast, over its 6 mV target

Second review
-------------

A second reading of the plan raised the cases below. Each is entered with its state in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - state
   * - 1
     - Rows that say "extracted" pass on the schematic, because kind models simulates what is not drawn.
     - high
     - The lane prints tia_extracted, 1 only when the TIA in the netlist differs from its schematic, and a project row holds it at 1.
     - row exists and is pending until the TIA is drawn
   * - 2
     - Low supplies with cold and high supplies with hot are never simulated, and they are the worst for headroom.
     - medium
     - Block benches at the crossed corners.
     - built as make crossed, outside CI; results in doc/crossed.rst
   * - 3
     - A capture during a binary code step can register a far code.
     - medium
     - The interpolator takes its code in Gray code and registers it inside; the lane bench drives Gray code.
     - built; the pi_steps bench sweeps the register clock through the skew, outside CI
   * - 4
     - Codes found at one temperature are held while gain drifts.
     - medium
     - The front-end tail line is proportional to absolute temperature over R, so gm times R holds, and the threshold DAC takes its own unit from iref.
     - drift bench and threshold_tracking bench; both rows open
   * - 5
     - Ratings, edge pairing and retiming margins are printed but gate nothing.
     - medium
     - Project rows ratings, edge_pairing, retime_setup and retime_hold at every corner of the lane bench.
     - rows met at typ in the last lane run; saturation and edge phase open
   * - 6
     - Tree outputs can race the logic's capture clock.
     - medium
     - The trees launch on ck156 falling and the logic captures on ck156 rising; the flow's din input delays come from the tree bench's earliest and latest output change at slow and fast.
     - yes, bench tree and bench flow

Findings on the first transistor lane
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - test exists
   * - 16
     - No phase of the CKI divider chain falls mid-bit on the edge streams, which change after CKQ edges. One delayed 1.25 GHz phase retimed both and left 4.7 ps of setup at typ and 2.6 ps of hold at fast, with 5 edge-pairing errors at fast.
     - high
     - Each edge stream first takes a 5 GHz flip-flop on CKI (E0 on the rising, E1 on the falling edge), then its data stream's own retiming phases. The buffer chain is gone.
     - lane rows retime_setup, retime_hold and edge_pairing at every corner.
     - yes
   * - 17
     - Interpolator tails switched at their bases pull the shared clock bias line down by 65 mV at a quadrant step, and every tail on it loses 41 % of its current for about 1 ns.
     - high
     - Each weight and sign cell keeps its tail on and steers its current between the I and Q sides (or the straight and crossed pairs) with two nmos switches, so no tail base is charged from the line.
     - pi_steps bench on the real bias block, code steps across every quadrant boundary both ways with skewed code bits and a swept register clock.
     - yes, outside CI (make pi-steps); droop 3.38 % met, step error open
   * - 18
     - The lane costs 7.4 to 9.0 CPU s a UI, and its start depends on retrying a supply sweep with other step sizes.
     - high
     - Step, solver and tolerances chosen from a measured table; every latch state given to the sweep; the run's CPU is printed.
     - lane prints cpu_s_per_ui and start_attempts; .ci/run prints its CPU total.
     - yes; 7.35 s a UI at typ is open
   * - 19
     - Every block bench took an ideal bias, so droop, loading and kickback on the bias lines were never seen, and the bias bench probed a removed circuit.
     - medium
     - The real bias block in every block bench; the bias bench rewritten with load steps, a supply ramp and start-up.
     - bias bench at every corner; block benches on the real bias.
     - yes
   * - 20
     - The pulse margin is taken against a static threshold from a 10 ns triangle, while the latch sees 60 to 100 ps pulses.
     - medium
     - The threshold is measured with lane-shaped pulses, and the margin is printed against it.
     - lane pulse_margin_mv against the dynamic threshold.
     - yes; the lane bench searches both thresholds with the corner's mean isolated pulses on the latch loaded by its four samplers, and unit tests check the search
   * - 21
     - The TIA tail saturates at slow and dark, and f-3dB is 5.91 GHz against 6 GHz.
     - medium
     - At least 0.45 V of tail Vce at slow and dark, and 6 GHz or more at slow.
     - tia bench at every corner; lane saturation count.
     - the tail Vce yes, 0.482 V at slow on the extracted TIA; the bandwidth no, 5.92 GHz at slow on the extracted TIA against 6.04 GHz on the schematic, and a lower Rf that reached 6.04 GHz cost the model Q and jitter tolerance (failures, TIA layout); no row holds either
   * - 22
     - Three-level CML latches lose tail headroom at low supply and cold, and benches drove clocks from fixed levels.
     - medium
     - Clocks from real followers in the benches, the crossings run, and the lane counts npn13G2 in saturation or below 0.4 V of Vce.
     - make crossed; lane row saturated at every corner.
     - yes; the saturation row is open
   * - 23
     - A PTAT threshold unit raises the threshold 1.36 times from -20 to 85 C while the pulse stays flat.
     - high
     - The threshold DAC takes a temperature-flat unit mirrored from iref; the offset DAC stays PTAT.
     - threshold_tracking bench; drift bench.
     - yes; 5.18 % at slow is open
   * - 24
     - The drift check ran where Q has headroom, never at the slow process cold.
     - medium
     - The drift bench runs at the slow process and low supplies, trained at each extreme and run at the other.
     - drift bench row, Q at least 7.45.
     - yes; Q 6.30 is open
   * - 25
     - A trained interpolator code off by 4 or 10 codes still gives zero errors, and a one-bit slip of the edge map passes the pairing check.
     - high
     - The lane counts early and late votes of its kept edges at the held code and measures the edge phase offset in codes.
     - lane rows on the edge phase (within 2 codes) and both vote counts at every corner.
     - yes; rows open
   * - 26
     - Block simulations repeated about twelve times would take 163 to 247 CPU minutes.
     - medium
     - One block set within 3 CPU minutes, with the interpolator phase from its core and the threshold at a few codes.
     - model bench prints its CPU seconds; .ci/run prints the total.
     - yes
   * - 27
     - The hysteresis latch started in a state unrelated to the stimulus, so a pattern opening inside a long run lost bits.
     - medium
     - The latch and each stage behind it start in the state of the bits sent before t = 0.
     - lane bench unit case whose pattern opens inside a run longer than the warm-up.
     - yes

Findings after the trees and the flow
-------------------------------------

The landed lane was read again after the CMOS trees and the OpenROAD flow, and the revised plan was reviewed once more. Rows 28 to 36 come from the first reading and rows 37 to 41 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - test exists
   * - 28
     - The interpolator cores' sign pairs and cascodes saturated: rail resistors held the sign multiplexers' collectors 0.29 V below their bases, and a conducting sign device had 0.31 V of Vce at slow.
     - high
     - The rail resistors are gone and the sign loads run from VCC, with the same swing and pole and no added current. The cascode base comes from a divider about 0.7 V below VCC.
     - lane row saturated at every corner; the cores' smallest conducting Vce from the pi bench's deck (0.447 V at slow, 0.521 V at typ, 0.550 V at fast).
     - yes; the cores leave the count at every corner, and the row still misses at slow on the bias block's Widlar device and the latch's input tails
   * - 29
     - The saturation count took Vbe above 0.5 V as conducting, so it counted devices three decades below their full current (177 to 231 in the lane).
     - medium
     - A device conducts within 60 mV of its own largest Vbe in the run, and one whose Vbe never reaches 0.5 V is off. It counts as saturated where it conducts below 0.4 V of Vce.
     - lane row saturated; unit cases in tests/test_measure.py; the old and new counts of one run in Design failures, Saturation count.
     - yes
   * - 30
     - CKI drove ten clock pairs and CKQ four from the same follower, so the edge clock led by about 2 ps at slow, and the model's spacing came from one core's phases at codes k and k + 16.
     - high
     - The 5 GHz divider and the edge retime take a follower of their own on the I limiter, and a tenth-current copy on the Q limiter balances the limiters' loads. The model measures the data-to-edge spacing on both cores with the lane's loads.
     - pi bench row clock_spacing (spacing_error_ps within 1 ps) at every corner; lane row edge_phase.
     - yes; edge_phase still misses at slow
   * - 31
     - The CMOS trees' clocked-CMOS stack nodes kicked beyond the rails, 186 devices of two trees beyond 1.32 V at typ.
     - high
     - Every tree stage is a transmission-gate flop or latch with a clocked keeper, the input flop on a late copy of ck. The keeper node of cmos_dff carries a gate load, since its edges reached 1.322 V at fast.
     - tree row tree_ratings at every corner; unit cases in tests/test_tree.py.
     - yes
   * - 32
     - With one decode for both cores, the sign could lag the selects on a quadrant step, a step of two codes the wrong way for a few hundred ps.
     - medium
     - The sign drivers' last stages are sized so that each sign turns over before the select that its step waits for at every corner.
     - bench pi_steps at slow, rows pi_steps_droop, pi_steps_error and pi_steps_slips.
     - yes
   * - 33
     - The jitter tolerance at slow is not shown out of reach: the crossing spread, the sampler window, the centring and the dither were never worked on.
     - high
     - Attempts on those levers, each recorded with its model figures.
     - model row jtol at every corner.
     - not built yet; the row is on the pending list without an out-of-reach entry
   * - 34
     - The front end's pulse falls 20 % from cold to hot at the slow process, while the flat threshold falls 12 %.
     - medium
     - Hold the front end's pulse over temperature, then let the flat threshold track.
     - rows threshold_tracking and drift_q_min.
     - not built yet; both rows are on the pending list without an out-of-reach entry
   * - 35
     - The model imported the lane bench, and five benches imported it for its helpers.
     - low
     - model/simulation.py holds the simulation helpers, model/measure.py and model/netlist.py the measurements; the model imports nothing from benches/ and no bench imports another.
     - tests/test_imports.py imports every module of model/ with benches/ fenced off and reads every bench's imports.
     - yes
   * - 36
     - The supply ramp drove the photodiode with the average photocurrent, so the photocurrent stepped at t = 0 and the front end sent a pulse that no transition sent.
     - high
     - The ramp ends at the current that the photodiode's periodic state gives at t = 0 (166.05 uA for the lane's PRBS7).
     - tests/test_lane_start.py: the latch input's first UI against the same UI one period later, and a pattern opening with a 45-UI run that reaches the latch output.
     - yes
   * - 37
     - The power cut reached latches that run at 5 GHz.
     - high
     - Only the 1.25 GHz latches (the twenty of the two CML 1:4 and xrq) run at 0.4 mA, and the 2.5 GHz ones (ten, and xrh) at 0.6 mA, as cells of their own; xre, the samplers and the dividers are unchanged.
     - lane rows retime_setup and retime_hold at every corner; the demux14 bench's setup, hold and swing at each rate.
     - yes
   * - 38
     - A 205 mW power row left no room for the clock balancing.
     - medium
     - The balancing is a follower of its own, and the row holds 215 mW with it.
     - lane row power_target at typ.
     - yes
   * - 39
     - The interpolator's always-on tails sat near VCC - 2 Vbe, about 0.35 V of Vce at slow, and a trial with 97 Ohm summing loads cut the summing swing to 310 mV.
     - high
     - The steering switches are 32 um wide, so the tails keep 0.45 V of Vce at slow and -20 C; the 145 Ohm summing loads and their swing stay.
     - lane row saturated; pi_inl at slow; the cores' tails at -20 C from the pi bench's deck.
     - yes for the lane and pi_inl; the cold headroom bench does not take the interpolator's tails (on the pending list)
   * - 40
     - The code-step bench could not run in 5 CPU minutes as the whole interpolator.
     - medium
     - The decode alone at every bit order and register phase, the analog cores only at each step's worst case from a preloaded register.
     - bench pi_steps in CI; the CPU of each bench in the README.
     - yes
   * - 41
     - The work orders could close rows that another order still works on and break the tree fault.
     - medium
     - jtol, drift_q_min and threshold_tracking stay on the pending list without out-of-reach entries; the tree fault's patch is re-based on the rebuilt tree.
     - fault tree_stage1_edge in CI; the flow rows.
     - yes

Findings on the threshold that the logic holds
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - test exists
   * - 42
     - The model and drift benches judged Q and jitter tolerance at the model's own threshold code (30, 24 and 30 at typ, slow and fast), while the logic held 27, 19 and 29, where the model's crossing-mode Q was 6.87, 6.56 and 7.51.
     - high
     - Both benches train the RTL in Icarus on the bit-level model at their corner, as the lane bench does, and judge at the codes that the logic holds, worst of three noise seeds, with the best code printed beside.
     - model rows model_q_min, jtol and short_q_min at every corner; drift row drift_q_min.
     - yes; model_q_min and jtol miss at slow, drift_q_min misses
   * - 43
     - The model's hold window ran into the next pulse and counted the next legitimate transition as a near crossing (69.6 mV against 85.6 mV in the lane at typ, 7.5 mV against at least 101 mV on the short channel).
     - medium
     - A hold ends at the last data sampling instant of its run less half the sampler window, in the model and in the lane alike; a unit case on a known pulse train gives the expected hold distance.
     - lane row hold_margin_agreement at every corner; model row short_q_min.
     - yes
   * - 44
     - The planted model fault stops proving anything once model_q_min is judged at the logic's codes, since it counts only against a row that passes on the clean design.
     - high
     - The fault is aimed at front_end_cold_q_min, Q at the codes of zero offset and the best threshold at the slow process and -20 C, which passes on the clean design; model_q_min at the logic's codes was never met and is on the pending list with its figures.
     - fault model_hpf_shunt, run on the drift bench at slow without the jitter-tolerance search.
     - yes
   * - 45
     - Within 2 codes of the balanced code is too loose a bar, measured against a threshold table of three codes and one noise seed.
     - high
     - The search meets lines through the Q of error counts at each edge of the window; the threshold table is measured at nine codes; the bar is the smaller Q at the logic's code within 0.25 of the best code's, on three seeds and both channels, with the jitter tolerance printed at both codes.
     - model row threshold_balance at every corner; unit_search on scripted Q-against-code lines with unequal slopes and a window clipped at code 63.
     - yes; threshold_balance misses at typ and slow
   * - 46
     - A test of agreement between the two models would mend the wrong side, and inside the window it expects too few errors to check anything.
     - medium
     - The transistor circuits decided each difference (the LA's noise under drive by .noise, the latch's delay against overdrive and the sampler window by the block simulations, the latch's response to noise by a transistor run of the latch alone). The two models' error counts are compared at the window's edge codes and beyond, misses and crossings apart, within Poisson bounds.
     - tests/test_model_agreement.py at every corner.
     - yes; the slow case, a listed miss before, holds with the parameter files of commit 0551eef (Design failures, Statistical model)
   * - 47
     - The lane's hold distance excluded 90 ps about every output transition, a window that neither model used.
     - medium
     - The lane and the model share one definition of the hold's end (model/measure.py hold_ends).
     - lane row hold_margin_agreement.
     - yes
   * - 48
     - Training the RTL in the model and drift benches adds CPU to a run already over its aim.
     - medium
     - A training takes 7 to 10 CPU s; the model fault runs on the drift bench at slow without the jitter-tolerance search in place of three model runs; benches share no results.
     - the CPU total that .ci/run prints.
     - yes
   * - 49
     - The offset search kept the last code short of zero offset, so the residual reached a whole step (6.85 mV at worst, 3.17 mV mean over 30 samples at typ).
     - medium
     - One more count at the other code of the pair either side of zero, keeping the code whose ones density lies nearer half.
     - offset row offset_residual_rounded, at most 4 mV over the 30 samples (3.09 mV at worst, 1.66 mV mean); the Icarus check of the RTL against the bench's search in tests/test_offset.py.
     - yes

Findings on the slow corner's timing
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - test exists
   * - 50
     - At slow the latch output's crossings form two clusters about their grid, the 64 that end a one-UI run 23 ps after the rest, so the bang-bang loop has no pull anywhere in the gap and parks its data samplers 8.3 ps after the opening's centre, where the timing BER is 4.0e-10. Spread 37.4 ps at slow, 16.2 at typ, 6.1 at fast.
     - high
     - Cut the one-UI runs' lag in the front end to the 15 ps budget, or give the loop a centring reference. The front end was tried nine ways, four behind the TIA and five in it (Design failures, Front end): the lag comes with the TIA's edge at the slow process, and every change that cut the spread at slow toward 20 ps cost Q below 7.45 at fast. A trained data-to-edge offset was tried in the model, where it centres the loop but leaves the jitter tolerance short of 0.2 UIpp at slow.
     - lane rows crossing_spread (at most 15 ps) and data_centring (within 5 ps) at every corner; the model bench's timing lines and its centring figures.
     - yes; crossing_spread misses at slow and typ and data_centring at slow, both on the pending list
   * - 51
     - The model judged a pulse's miss half a UI after the crossing grid, an instant that its loop never holds (Q 6.31 at slow against 7.51 at the loop's mean), and took the latch's delay from steps, 11.1 ps per e-fold of overdrive at slow against about 1.8 in the lane.
     - high
     - Both failure modes and the best code are judged at the instants that the locked loop visits, weighted by its share of words there. The delay table comes from the corner's own single-bit pulse on the latch with the lane's four clocked samplers.
     - unit cases in tests/test_model_eye.py in which moving the loop's instant moves q_miss, either way; lane row data_instant_agreement (within 3 ps) at every corner.
     - yes; 0.15, 1.47 and -2.88 ps at typ, slow and fast
   * - 52
     - The threshold search lands one to three codes above the best code even on noiseless counts, from its own arithmetic.
     - medium
     - Least-squares lines through up to five counts of 256 words a side, each count 32 words after its code change, the upper side's share of the closing slope held between 0.42 and 0.58, a side cut short by the range end taking the other side's slope, and counts either side of the chosen code. Extrapolation in threshold volts and deeper counts were tried and not kept (Design failures, Logic). The bit-level model carries the statistical model's random jitter and data-to-edge spacing.
     - threshold_balance at every corner on both channels; unit_search cases from the statistical model's expected counts per code at typ, slow and fast on the long channel and at typ and slow on the short one, each within one code of the best; the spread over 40 seeds from ``make search-spread``; the two models' counts compared at the loop's instant in tests/test_model_agreement.py.
     - yes; the unit cases hold. threshold_balance stays on the pending list (0.306, 0.470 and 0.290 at typ, slow and fast in the clean-clone run of commit 2b14072), and the count comparison keeps slow as a listed miss
   * - 53
     - The CPU-seconds row of the lane passed on a busy machine and failed on a quiet one, so the verdict followed the machine's load.
     - high
     - The lane's Newton iterations a UI at each corner, held within 5 % of commit 2efa3da's count (213.9, 207.6 and 265.8 at typ, slow and fast), with the CPU seconds printed beside.
     - lane rows lane_iterations_typ, lane_iterations_slow and lane_iterations_fast; unit cases of the log's counts in tests/test_measure.py.
     - yes; 214.3, 207.6 and 269.0 in the clean-clone run of commit 9565219, made beside four busy-loop processes, and 213.8, 207.6 and 268.9 in that of commit 2b14072, made alone; both ended SIGNOFF OPEN with the same items open
   * - 54
     - Pending reasons and the README gave causes that the figures did not show: the threshold balance blamed on the bit-level model, a spread put on the latch, an estimated BER of 4.0e-10 set beside Q 6.31, and an edge phase measured against the median of two clusters.
     - medium
     - Each pending reason and README figure written anew from the figures of the run that made it.
     - a reading of signoff/pending and the README after the clean-clone run.
     - yes
