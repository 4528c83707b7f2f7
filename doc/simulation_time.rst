Simulation time
===============

Every ngspice run uses one thread, and ``signoff run`` starts as many runs
side by side as the machine has cores. The figures below come from this
machine (8 cores) and are CPU seconds, so they hold for a smaller machine
too, while wall time scales with the cores.

CPU time of each bench
----------------------

``make cpu`` runs each bench once at the typical corner without mismatch
and reports the CPU time of its ngspice runs and post-processing. The run
recorded here went alongside a second dc run on the same machine, which
inflates CPU time a little; an earlier dc run on a quieter machine took
48 s/µs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at one corner
     - CPU s a run
     - Plan's budget a run
     - Runs in CI
   * - comparator
     - 2 (−40 and 85 °C)
     - 17.6
     - 60
     - 2
   * - trim
     - 1
     - 211
     - 300
     - 3
   * - offset
     - 1
     - 106
     - 60
     - 60
   * - dc
     - 1
     - 426
     - 720
     - 3
   * - ripple
     - 2 (−40 and 85 °C)
     - 418
     - 720
     - 2

The whole converter costs 56 CPU seconds per simulated microsecond at
typical (dc bench, 7.6 µs from reset through six conversions; the ripple
bench gives 55), against the plan's 90 s. It is about 370 transistors and 44 MIM capacitors, and every
device is evaluated at every time point, so the count of devices sets the
cost as much as the switching activity does. Two changes brought it down
from about 90 s/µs in the first integrated run: sharing the DAC's enable
devices (60 fewer devices) and capping the time step at 5 ns instead of
1 ns. Both are in the design notes.

The offset bench is the one over its budget. It carries both DACs as the
comparator's real load and runs five microseconds (calibration and four
bisection frames), so a run costs about 106 s instead of 60 s, and its 60
runs are the largest share of CI.

CI time
-------

``bash .ci/run`` in a fresh clone on 8 cores took 1636 s (27.3 minutes)
for one revision and 1524 s (25.4 minutes) for the next, against the
specification's aim of 30. In the first, ``signoff run`` spent 1361 s on
the specification rows (every bench at every corner
its rows name, with the 60 offset runs) and 250 s on the two planted
faults, which rerun the trim bench at three corners and the comparator
bench at two; build and pytest took the rest. The bench table of the plan
summed to about 160 core-minutes; the measured sum is about 165, two thirds
of it in the offset bench. On a 2-core machine the same work would take
roughly four times as long, inside CI's two hours but well past the aim,
and the offset bench is the first place to cut.
