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
   * - Divider and demultiplexer power over their budget (open).
     - Every latch runs at 1 mA.
     - Open; the 1.25 GHz latches can run at lower current.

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
   * - INL reading at the slow corner is not trustworthy (open).
     - The decode settles in about one ck period, as long as the code step in the bench.
     - Open.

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
   * - The supply sweep fails at some step sizes.
     - Newton lands on a balanced latch's unstable branch.
     - The bench tries a fixed list of step sizes in order.
   * - KLU refused an .ic on a node between resistors.
     - OSDI resistors leave no diagonal entry that KLU can use.
     - Initial conditions are set only on nodes that a transistor stamps.
   * - The 1.25 GHz clock converter failed to start.
     - It took the divider's emitter-follower output, a Vbe below the collector level that it needs.
     - A CML buffer restores collector level ahead of it.
   * - The clock buffer's pair reached 1.75 V Vce.
     - Its input sits at clock level while its loads sit at VCC.
     - A cascode with its base near 2.1 V.
   * - The edge retime had 13 ps of hold against E0 (open).
     - Every 1.25 GHz edge lies at the same phase modulo 200 ps, close to an E0 transition.
     - Two buffer and follower pairs delay its clock. The full lane then gave E0 setup of 22, 4.7 and 192 ps and hold of 171, 188 and 2.6 ps at slow, typ and fast, so the edge still lands on E0 at typ and fast. The window that keeps 30 ps on both streams is about 33 ps wide, narrower than the spread of a buffer chain over the corners; open.
   * - The vref sink reaches 1.77 V Vce at the fast corner (open).
     - vref sits at VCC - 0.85 V with the sink's emitter near ground.
     - Open; a resistor in the sink's collector would take 0.3 V.
   * - The edge samples came out one word ahead of their data bits.
     - The edge path has one 1.25 GHz stage fewer than the data path.
     - rtl/lane_map.svh states the lead of one word with the edge map, and the lane bench reads both.
   * - The data samplers sat on the latch's transitions with interpolator code 0.
     - Code 0 gives the I clock about 65 ps late, and the latch adds about 85 ps.
     - Interpolator code 20, which moves the data samplers by 62.5 ps to the middle of the bit.
