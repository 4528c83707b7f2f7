Simulation time
===============

Every ngspice run uses one thread, and ``signoff run`` starts as many runs
side by side as the machine has cores. The figures below come from this
machine (8 cores) and are CPU seconds, so they hold for a smaller machine
too, while wall time scales with the cores.

CPU time of each bench
----------------------

The table gives the CPU time of each ngspice run in the whole
``signoff run signoff/hazel_sar.toml`` that produced the README's figures,
read from the process table every 5 s (so each figure may be up to 5 s
short). That run shared the machine with three runs of the mismatch sweep,
which loads the caches and memory but does not add CPU time of its own. All
runs simulate the extracted comparator.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU s a run
     - CPU s in all
     - First cut, schematic, s a run
   * - comparator
     - 2
     - 64
     - 129
     - 17.6
   * - trim
     - 3
     - 295 to 392
     - 993
     - 211
   * - offset
     - 60
     - 108 to 180, mean about 142
     - 8336
     - 106
   * - dc
     - 3
     - 613 to 660
     - 1891
     - 426
   * - ripple
     - 2
     - 564 to 581
     - 1145
     - 418

The sum is about 12,500 CPU s, 26 minutes of the 8 cores before build,
extraction and post-processing. The drawn comparator's own configuration
(DRC, LVS, extraction, its row at two temperatures and the three planted
faults) took 71 s of wall time on its own.

Three changes of this revision move the cost. The extracted comparator
carries about 600 wiring capacitors and every trim unit as a device of its
own, and the whole converter went from about 56 to about 81 CPU s per
simulated microsecond (dc bench at tt, 7.6 µs). The preamplifier now runs at
four times the current with shorter loads, which does not change the device
count. The offset bench was reworked (design notes) and simulates about
3.3 µs instead of 5.6 µs, but on the extracted comparator a run still costs
about 140 CPU s, because the reset and the trim search are a third of it and
each decision costs about 200 time points at the latch edges.

CI time
-------

The whole ``signoff run signoff/hazel_sar.toml`` behind the README's
figures spent 2754 s on the specification rows, with three runs of the
mismatch sweep on the same machine throughout, so it is not a CI time.
From the CPU table above, the rows need about 26 minutes of the 8 cores on
their own, and the drawn comparator's configuration, the build and pytest
add about 3 minutes, so a CI run on an idle machine cannot meet the
22-minute aim of this revision and sits near the specification's
30 minutes. The offset bench is still the largest share (two thirds of the
CPU time), and the next places to cut are the reset and trim search that
each of its 60 runs repeats, and the DAC drivers that it carries only to
hold the bottom plates.

``bash .ci/run`` in a fresh clone of commit 9f52b94, with HOME unset, took
2954 s (49 minutes): 2822 s for the converter's rows, 77 s for the drawn
comparator's row and 9 s for its three planted faults, the rest for build
and pytest. For its first 45 minutes the mismatch sweep ran beside it
on four of the eight cores, so this is not the time
on an idle machine, which the CPU table puts near 29 minutes. Both are
above the 22-minute aim of this revision, and the idle figure sits at the
specification's 30 minutes.

The earlier revision with the schematic comparator took 1636 s and 1524 s
in CI on this machine.
