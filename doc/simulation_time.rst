Simulation time
===============

Every ngspice run uses one thread, and ``signoff run`` starts as many runs
side by side as the machine has cores. The figures below come from this
machine (8 cores). A run's wall time with all cores busy is close to its
CPU time, so the totals hold for a smaller machine too, while the CI time
scales with the cores.

Every analog cell extracted
---------------------------

With every analog cell drawn and simulated from its extraction, ``bash
.ci/run`` in a fresh clone of commit 4b77787, with ../shared beside it, HOME
unset and nothing else running, took 1595 s (26.6 minutes), of which
``make test`` took 1562 s. ``make test`` runs the six configurations side
by side, and the converter's sets the end: its rows took 1402 s and its two
planted faults 146 s. The wall time of each run of the converter's
configuration, read from the times of its files:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - s a run
     - s in all
   * - comparator
     - 2
     - 69 to 74
     - 143
   * - trim
     - 3
     - 201 to 272
     - 683
   * - offset
     - 60
     - 42 to 115
     - 4187
   * - dc (deck, then the model's block runs)
     - 3
     - 519 to 525
     - 1563
   * - ripple
     - 2
     - 423 to 446
     - 869
   * - ripple_low
     - 2
     - 449 to 480
     - 929
   * - ripple_edge
     - 2
     - 397 to 405
     - 802
   * - model (block runs, then 20 draws)
     - 3
     - 148 to 203
     - 527
   * - logic
     - 1
     - 5
     - 5
   * - flow (two threads)
     - 1
     - 329
     - 329

The runs add up to about 10,000 s, against about 6,900 s before the cells
were drawn. Two things added most of it: the four runs of the off-centre
ripple benches, and the extracted cells, which made each run of the whole
converter about 1.7 times as long. The first drawn sampling switches had
four and eight fingers, and Magic extracts every finger as a transistor, so
a dc run at typical took 669 CPU s against 307 s with the schematic cells.
With two and four fingers it took 430 CPU s (``signoff sim`` on an
otherwise idle machine), and the design notes give the details. The offset
deck sets a tighter current tolerance of its own (design notes), and its
runs took about 70 s each against 56 s before. In the array's configuration
of that run the rows stopped on a missing reason (the deck uses no supply);
the reason was restored, and the configuration then passed on its own
(``signoff run signoff/cdac_array.toml``).

A second run of the same script, in a fresh clone of commit 8af3189 (the
array's reasons restored, documents, and the same circuits), passed with
``SIGNOFF PASS`` on all six configurations but took 1888 s, of which
``make test`` took 1860 s (31.0 minutes), over the 30-minute aim. Every
ngspice run was slower than in the first run (offset runs 61 to 123 s, dc
runs 580 to 628 s, about 11,500 s in all against 10,000 s), so the machine
ran slower during it. The converter's rows took 1637 s and its faults
209 s.

A third run, in a fresh clone of commit d2fa5b7 (documents and the
sweeps' configurations changed since), passed with ``SIGNOFF PASS`` on all
six configurations in 1806 s, of which ``make test`` took 1768 s
(29.5 minutes).

The offset bench then lost its two common-mode frames (the trimmed trip
point with the plates 25 mV above and below vcm), which took a third of each
of its 60 runs. In the run of d2fa5b7 they differed from the trimmed offset
at vcm by at most 0.068 LSB in any of the 60 samples, about the resolution
of the bench's bisection, so the shift is systematic and does not need the
mismatch set. The offset_cm bench now measures it on the nominal sample at
each corner, with rows of our own. A fourth run, in a fresh clone of commit
cddb113, passed with ``SIGNOFF PASS`` on all six configurations in 1716 s,
of which ``make test`` took 1686 s (28.1 minutes). The 60 offset runs took
57 s each on average (3431 s in all, against 4187 to 4500 s), but the dc and
ripple runs were again slower than in the first run (dc 588 to 617 s, the
off-centre ripple runs 532 to 591 s).

The sampling switch was then redrawn with one NMOS finger and two PMOS
fingers, three extracted transistors instead of six, which took about 16 %
off a run of the whole converter (the first 3.6 µs of a ripple run at ss,
−40 °C: 200 CPU s against 239 s, both started together on an otherwise idle
machine). A fifth run, in a fresh clone of commit 950c10e, passed with
``SIGNOFF PASS`` on all six configurations in 1634 s, of which ``make test``
took 1598 s (26.6 minutes). The converter's rows took 1280 s: the dc runs
472 to 521 s, the ripple runs 331 to 340 s and the off-centre ripple runs
394 to 497 s. Its planted faults took 299 s, against 191 s in the fourth
run. Our controller work was still running its own benches on about one
core during the first part of this run, so the times are on the high side. A seventh run, in a fresh clone of commit 3183fe9 (the offset bench's
frame selection written once, and documents), passed with ``SIGNOFF PASS``
on all six configurations in 1710 s, of which ``make test`` took 1673 s
(27.9 minutes), with nothing else running. Its converter rows took 1446 s
and its planted faults 210 s.

The two modes then added their transistor runs: six tracked frames and one
more frame of the specification's kind in the dc bench's own run (14.6 µs
of the whole converter in place of 7.6 µs), the request bench (6.86 µs
at each corner), the vote bench (two frames of the comparator's assembly)
and the comparator's power-down bench in its own configuration. A sixth
run, in a fresh clone of the branch that brought the modes in (commit
0b3e82c), passed with ``SIGNOFF PASS`` on all six configurations, but
``make test`` took 2439 s (40.7 minutes). The converter's rows took 2027 s
and its three planted faults 383 s. ``make track-recovery`` ran beside it
on one core, and the flow takes two, so every run was about a third slower
than in the fifth run (offset runs 79 s on average against 55 s). The wall
times of its runs add up to 15,864 s against 9,010 s in the fifth run: the
dc runs 3,736 s against 1,491 s, the request runs 1,081 s, the vote runs
250 s, and the rest in proportion to the slower machine.

Two things in that run cost wall time without work. signoff runs the
planted faults of a configuration side by side and shares the cores among
them, so with the tracking fault as the third the small-unit fault of the
DAC ran with two cores, and its three model runs went in two rounds
(377 s) while six cores stood idle. That fault now fails the array bench's
DNL row (about 20 s a corner) instead of the model's SNDR, which falls with
it as before. The comparator bench also stepped at most 20 ps through its
150 ns. With 50 ps it takes 37 CPU s instead of 82 at ss, −40 °C, with the
decision time 2 ps apart (design notes).

An eighth run, in a fresh clone of commit 15e1be2 with both changes, passed
with ``SIGNOFF PASS`` on all six configurations in 1666 s, of which ``make
test`` took 1631 s (27.2 minutes), with nothing else running. The
converter's rows took 1577 s and its three faults 33 s. The wall times of
its runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - s a run
     - s in all
   * - dc (13 frames, then the model's block runs)
     - 3
     - 913 to 966
     - 2793
   * - offset
     - 60
     - 31 to 111
     - 3423
   * - trim
     - 3
     - 238 to 320
     - 836
   * - comparator
     - 2
     - 34 to 39
     - 73
   * - ripple, ripple_low, ripple_edge
     - 6
     - 417 to 494
     - 2702
   * - model (block runs, then 20 draws)
     - 3
     - 194 to 253
     - 679
   * - request
     - 3
     - 290 to 309
     - 892
   * - vote
     - 3
     - 81 to 85
     - 248
   * - offset_cm
     - 3
     - 71 to 73
     - 216
   * - array
     - 3
     - 5 to 18
     - 35
   * - logic
     - 1
     - 32
     - 32
   * - flow (two threads)
     - 1
     - 496
     - 496

They add up to about 12,400 s. The comparator's own configuration ran its
two comparator runs (75 and 79 s) and its three power-down runs (142 to
162 s) beside them. A ninth run, in a fresh clone of commit 62637d8 on the
main line (the same circuits, with a test of the vote bench's reading and
documents added), passed with ``SIGNOFF PASS`` on all six configurations
and the same figures in 1689 s, of which ``make test`` took 1654 s
(27.6 minutes), with nothing else running.

The ends bench then added three runs of the whole converter (8 frames,
9.6 µs each), and the DAC drivers' configuration a hold bench (two
operating points a corner) and a planted fault. The CI run of commit
361bb69, in a fresh clone with ../shared beside it, HOME unset and nothing
else running, passed with ``SIGNOFF PASS`` on all six configurations in
800 s, of which ``make test`` took 782 s (13.0 minutes). The converter's
rows took 759 s and its three faults 14 s. That machine ran every bench
about twice as fast as the one of the earlier runs (offset runs 13 to 39 s
against 31 to 111 s, dc runs 360 to 390 s against 913 to 966 s), so its
minutes do not compare with theirs. The wall times of its runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - s a run
     - s in all
   * - dc (13 frames, then the model's block runs)
     - 3
     - 360 to 390
     - 1129
   * - ends
     - 3
     - 253 to 289
     - 814
   * - offset
     - 60
     - 13 to 39
     - 1291
   * - ripple, ripple_low, ripple_edge
     - 6
     - 147 to 225
     - 1102
   * - request
     - 3
     - 140 to 161
     - 447
   * - trim
     - 3
     - 87 to 109
     - 296
   * - model (block runs, then 20 draws)
     - 3
     - 67 to 82
     - 226
   * - vote, offset_cm, comparator, array, logic
     - 12
     - 2 to 34
     - 222
   * - flow (two threads)
     - 1
     - 180
     - 180

They add up to about 5,600 s. The ends runs start about 430 s into the
converter's run, after the off-centre ripple runs, and end with the request
runs near its end (759 s).

The converter's runs start in the order of its rows, with the locked rows
first, so the four off-centre ripple runs (about 420 to 500 s each) and the
request runs start after every locked run has started, about 1000 to 1170 s
into the run, and set its end. The project cannot reorder the locked rows,
and a row of its own listed in a file included before the limits still ran
after them (``signoff sim`` with one core).

The levers left, each with its cost, are:

* The trim bank's 62 unit capacitors are MOS devices of minimum width,
  each a PSP evaluation in every run of the comparator. With the unit
  fingers of each bit merged into one device (52 fewer devices, a timing
  trial on a copy of the extracted netlist, not a design) an offset run
  spent 27 % less time a Newton iteration. The merged bits would need new
  widths, because the kit's PMOS threshold shifts with width differently
  at each corner, and the trim step at ff is 0.91 LSB against our 1 LSB.
* A sampling switch drawn with one PMOS finger as well (two transistors)
  took 29 % off a converter run instead of 16 %, but the 36 µm finger needs
  a well tap at both ends and the cell grows from 8.2 × 22.7 to
  8.2 × 41.0 µm, 13 % more area for the converter.
* The vote could be read from the dc bench's tracked frames, which would
  save the vote bench's three runs (about 250 s).

Time of each bench
------------------

The table gives the wall time of each ngspice run in the CI run of commit
1c7ee08 (``bash .ci/run`` in a fresh clone with HOME unset, on an otherwise
idle machine), read from the times of each run's deck and log, so a figure
may be up to a second off. All runs simulate the extracted comparator.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - s a run
     - s in all
     - Before (commit e4b105f), s a run
   * - comparator
     - 2
     - 53 to 64
     - 117
     - 64
   * - trim
     - 3
     - 164 to 226
     - 566
     - 295 to 392
   * - offset
     - 60
     - 41 to 71, mean 56
     - 3349
     - 108 to 180
   * - dc
     - 3
     - 265 to 283
     - 827
     - 613 to 660
   * - ripple
     - 2
     - 245 to 259
     - 504
     - 564 to 581

The sum is about 5,400 s, against about 12,500 s before. Four changes
brought it down, each described in the design notes.

- The sixteen sampling switches of a side share one gate driver, so the
  whole converter carries 128 fewer devices (dc bench at typical: 560 to
  420 CPU s).
- The offset and trim benches load the comparator with the DAC's capacitor
  arrays alone (``cdac_array``), without the 100 drivers that only hold the
  bottom plates there (trim bench at typical: 308 to 190 CPU s).
- The offset bench stops the controller's clock once calibration is done
  (offset run at typical: 85 to 66 CPU s).
- Sign-off sets ``xtrtol=7``, so the benches that hold the controller keep
  ngspice's usual truncation-error control (31 to 40 % fewer seconds in
  the dc, ripple and offset benches).

The figures in parentheses are single runs of the same deck before and
after the change, from ``rusage`` on an idle machine.

CI time
-------

The model, logic and flow benches came in with commit 63e8417. In its CI
run (``bash .ci/run`` in a fresh clone with HOME unset, on an otherwise idle
machine) the whole script took 1359 s (22.7 minutes), with 1094 s for the
converter's rows and 165 s for its two planted faults, and printed
``SIGNOFF PASS`` for both configurations. The wall time of each run in
that CI run, read as before from the times of its files:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - s a run
     - s in all
   * - comparator
     - 2
     - 70 to 77
     - 147
   * - trim
     - 3
     - 224 to 282
     - 741
   * - offset
     - 60
     - 41 to 84
     - 3653
   * - dc (deck, then the model's block runs)
     - 3
     - 272 to 310
     - 889
   * - ripple
     - 2
     - 290 to 292
     - 582
   * - model (block runs, then 20 draws)
     - 3
     - 165 to 207
     - 547
   * - logic
     - 1
     - 7
     - 7
   * - flow (two threads)
     - 1
     - 320
     - 320

The runs add up to about 6,900 s, against about 5,400 s before. The model's
block runs are mostly bisections of single comparator decisions, about one
second each, of which the eight mismatch runs of the trip point take half.
The planted DAC fault reruns the model at all three corners. The flow bench
is the last to start, because signoff schedules runs in the order of the
rows, so it sets the end of the converter's run.

A second CI run, in a fresh clone of commit cb14873, which removes unused
members of the model's code and changes nothing it computes, took 1492 s
(24.9 minutes) with the same figures and the same two verdicts. Its
converter's rows took 1179 s and its faults 190 s.


``bash .ci/run`` in a fresh clone of commit 1c7ee08, with ../shared beside
it, HOME unset and nothing else running, took 887 s (14.8 minutes) and
printed ``SIGNOFF PASS comparator`` and ``SIGNOFF OPEN hazel_sar`` with only
the pending rows open. ``make test`` took 866 s of it: 6 s for pytest,
799 s for the converter's rows, and the rest for the drawn comparator's
configuration (DRC, LVS, extraction, its row and its three planted faults)
and the comparator's extraction in the converter's run. The dc and offset
runs start first and the two ripple runs last, so the ripple bench sets the
end of the run.

A second run of the same script in a fresh clone of commit cffcc13, which
changes only documents and one test since, took 1067 s (17.8 minutes) on
the same machine with nothing else of ours running. Every figure came out
the same, and every ngspice run took about a fifth longer (converter's rows
943 s), so the machine itself was slower during that run. Both runs are
below the 22-minute aim.

The same script took 2422 s (40 minutes) on commit e4b105f on the same idle
machine, and the first cut with the schematic comparator took 1636 s and
1524 s.
