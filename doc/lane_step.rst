Lane time step
==============

The lane bench runs its transient with gear integration, KLU, a relative tolerance of 1e-3 and a maximum step of 2 ps. The step was chosen on a slice of the typical lane: 56 UI (10 UI of warm-up, 30 of latency and two words), offset code 32, threshold code 16, interpolator code 20, schematic netlists, each setting run once by ``benches/lane.py --channel long --words 2`` under the environment of ``signoff sim signoff/lane.toml lane --corner typ`` with ``--max-step`` and ``--method`` as in the table.

.. list-table::
   :header-rows: 1

   * - maximum step, method
     - CPU s a UI
     - pulse margin (mV)
     - eye width (ps)
     - worst retime setup, hold (ps)
     - edge phase (codes)
   * - 0.5 ps, trap (reference)
     - 19.6
     - 99.42
     - 65.50
     - 58.45, 48.49
     - 3.03
   * - 2 ps, trap
     - 6.91
     - 99.46
     - 65.47
     - 58.04, 48.71
     - 3.04
   * - 2 ps, gear (chosen)
     - 6.84
     - 99.52
     - 65.36
     - 57.14, 49.04
     - 4.17
   * - 4 ps, gear
     - diverged
     -
     -
     -
     -

At 2 ps with trapezoidal integration every figure lies within 0.05 mV, 0.03 ps, 0.4 ps and 0.01 code of the reference, and with gear within 0.1 mV, 0.14 ps and 1.3 ps. The edge phase of a 56-UI slice rests on about twenty edge decisions, so its 1.1-code move with gear is within the resolution of the slice. At 4 ps with gear integration the clock and latch nodes left the supply range by tens of volts within the first nanosecond, as trapezoidal runs at 3 and 5 ps did before. The retime figures of this slice include the step that the interpolators' code registers made at their first clock, which the bench now removes by starting every flip-flop on its input (see the lane section of the design failures).

The 2 ps run took 3351 time points for 56 UI, 60 a UI, with 3.56 Newton iterations a point and 26 ms of device evaluation an iteration, so the step alone cannot reach 4 s a UI. The lane's cost is held as a count, which no machine's load moves: the lane_iterations rows hold the transient's Newton iterations a UI at each corner within 5 % of the 213.9, 207.6 and 265.8 (typ, slow, fast) of commit 2efa3da's lane deck. Single-corner runs of that commit, three lanes side by side on the 8-core machine with two model benches beside them (load average about 5), took 2.72, 2.68 and 3.19 CPU s a UI, against 3.93, 3.82 and 4.63 in the CI run of commit 9c9a621 with the flow beside the lanes. The lane holds 1598 sg13_lv devices, 1184 of them in the decode logic and registers of the two interpolators, and 586 npn13G2.

The first full typical run at 2 ps with trapezoidal integration stopped at 15.6 ns, its time step too small in an npn13G2 of an interpolator core that sits in saturation, so the bench integrates with gear.
