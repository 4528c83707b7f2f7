Corner crossings and mismatch
=============================

Each sign-off corner moves everything one way: ss is slow transistors,
worst-case passives, low supply and cold, and ff is the opposite. A part can
also sit at a mix of these, for example fast transistors at low supply, or
slow transistors with best-case resistors and MIM capacitors. Two make targets cover these cases
outside CI. ``make crossings`` runs the short block benches at the corners
that the ranges of the specification allow (1.08 to 1.32 V, −40 to 85 °C)
but the sign-off corners leave out, and ``make mismatch`` runs the whole
converter over a fixed set of mismatch samples at ss and ff. Every figure on
this page comes from schematic netlists.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and MIM
     - VDD
     - Temperature
     - Case
   * - ``ss_1p08V_m40C``
     - ss
     - wcs
     - 1.08 V
     - −40 °C
     - slow and cold at low supply (the ss sign-off corner)
   * - ``ff_1p08V_85C``
     - ff
     - bcs
     - 1.08 V
     - 85 °C
     - fast and hot at low supply
   * - ``ss_bcs_1p08V_m40C``
     - ss
     - bcs
     - 1.08 V
     - −40 °C
     - slow transistors, best-case passives
   * - ``ff_wcs_1p32V_85C``
     - ff
     - wcs
     - 1.32 V
     - 85 °C
     - fast transistors, worst-case passives

The references stay at 1.0 V and 0 V and the common mode at 0.5 V, as at the
sign-off corners. The benches are the comparator, trim, switch sweep and
offset benches. The first three run without mismatch. The offset bench needs
mismatch to have an offset to trim, and it runs on two fixed samples (seeds
10001 and 10002), because ``signoff sim`` takes no fewer than two.

Mismatch sweep
--------------

The dc bench (reset, start-up trim and six DC inputs) runs on eight samples
at each of ss and ff, seeds 10001 to 10008. The kit draws capacitor and
transistor mismatch together, per instance, from the seed of the run.

Running them
------------

::

    make crossings
    make mismatch

Both rebuild the netlists and the controller library first and then copy
the netlists into the run folder, so that every run of a sweep simulates the
same circuit even if a schematic is netlisted again while the sweep runs.
Runs go to ``build/corners`` unless ``CORNERS_OUT`` names another folder,
and ``signoff sim``'s own output goes to a log beside each run folder. At the end
each target prints one table, with the limit of every figure that the locked
specification bounds. The target fails if a run is missing, ngspice gave up in a run, a bench
did not print a figure that its configuration names, a log line is garbled, a sample
deck does not load the kit's mismatch sections with its own seed, or a figure
misses its limit. Failing rows are marked ``FAIL`` or ``RUN FAILED`` and the rest of the table
is still printed.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - ``CORNERS_OUT``
     - ``build/corners``
     - folder for the run folders and logs
   * - ``SWEEP_JOBS``
     - 3
     - ngspice runs at once, one thread each
   * - ``SWEEP_SEED``
     - 1
     - seed set; set 1 gives samples 10001 upwards
   * - ``CROSSINGS``
     - all four
     - corners of ``make crossings``, with commas
   * - ``CROSSING_BENCHES``
     - comparator, trim, switch_sweep
     - benches run without mismatch
   * - ``CROSSING_OFFSET``
     - offset
     - bench run on two mismatch samples (empty to skip)
   * - ``MISMATCH_CORNERS``
     - ss and ff
     - corners of ``make mismatch``
   * - ``MISMATCH_SAMPLES``
     - 8
     - samples a corner

The configurations are ``benches/crossings.toml`` and
``benches/mismatch.toml``. They are kept out of ``signoff/`` so that CI does
not run them, and they do not include the locked limits, whose corners would
add to their own. Their rows carry no bound and only name the figures that
every run must print. The limits are read from the locked file by
``benches/sweep_summary.py``.

Crossing results
----------------

Run: ``make crossings``, all four corners, schematic netlists, seed set 1,
on the same netlists as the mismatch run below. The run fails: the
comparator does not resolve 1 mV at either fast crossing, the trim step at
ff, 1.08 V leaves the trim bench's search window, and two trim runs stopped
with "timestep too small".

.. list-table:: Comparator bench, 1 mV of either sign at mid trim code, no mismatch
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1p08V_m40C
     - ff_1p08V_85C
     - ss_bcs_1p08V_m40C
     - ff_wcs_1p32V_85C
   * - Decision time (ns)
     - 10 max
     - 1.69
     - no decision
     - 1.72
     - no decision
   * - Decision time of the 1.055 V copy (ns)
     -
     - 1.76
     - no decision
     - 1.79
     - no decision
   * - Preamplifier gain
     -
     - 5.20
     - 3.33
     - 4.93
     - 4.40
   * - Power (µW)
     -
     - 29.4
     - 36.5
     - 33.9
     - 38.5

At both fast crossings the output stays low (7 µV) for +1 mV as well as for
−1 mV, so the deck prints its 1000 ns marker. The bench holds mid code 16
with ``cal_done`` high, which puts 16 trim units on one latch node and 15 on
the other, half a trim step off balance. The trim bench's trip point at
code 16 is +1.03 mV at ff, 1.08 V and +1.28 mV at ff, 1.32 V with
worst-case passives (+0.63 mV at ss), so at ff the 1 mV input cannot flip
the decision. A calibrated part would not sit at this code, and the limit
is bound at ss only, where the decision takes 1.7 ns.

.. list-table:: Trim bench, no mismatch
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1p08V_m40C
     - ff_1p08V_85C
     - ss_bcs_1p08V_m40C (run void)
     - ff_wcs_1p32V_85C (run void)
   * - Largest trim step (LSB)
     - 2 max
     - 0.91
     - search failed
     - 0.95
     - 1.93
   * - Smallest trim step (LSB)
     -
     - 0.78
     - 0.37
     - 0.84
     - 1.38
   * - Trim range at the comparator (mV)
     -
     - −20.0 / +20.0
     - −40.0 / +42.6
     - −21.1 / +21.2
     - −39.9 / +39.9
   * - Trim range, smaller side (LSB)
     -
     - 12.8
     - search failed
     - 13.8
     - 25.5
   * - Attenuation, DAC to comparator
     -
     - 0.803
     - 0.780
     - 0.786
     - 0.800

At ff, 1.08 V, 85 °C a trip point left the bench's window, which reaches
3.5 mV above the previous code's trip point, so at least one step is wider
than about 2.3 LSB and the deck prints 1000. At ss with best-case passives
and at ff with worst-case passives, ngspice stopped with "timestep too
small" (node ``top_p``, 1.4 to 2.2 ns into a trial) in one or two of the
trials. The deck carried on and printed its figures, but the missed trials
leave those figures in doubt, so signoff counts both runs as failed and
they are shown here only as an indication. Even so, the step at ff with
worst-case passives, 1.93 LSB, is close to the 2 LSB limit.

.. list-table:: Switch sweep, no mismatch
   :header-rows: 1

   * - Figure
     - ss_1p08V_m40C
     - ff_1p08V_85C
     - ss_bcs_1p08V_m40C
     - ff_wcs_1p32V_85C
   * - Sampling switch, largest R over 0 to 1 V (Ω)
     - 1042
     - 302
     - 1042
     - 201
   * - Sampling switch, smallest R (Ω)
     - 101
     - 134
     - 101
     - 129
   * - Spread of R times Cu, cell (ns)
     - 0.066
     - 0.012
     - 0.066
     - 0.005
   * - Top-plate switch R at 0.5 V (Ω)
     - 4464
     - 2215
     - 4464
     - 1143
   * - Gate capacitance, sampling cell (fF)
     - 53.4
     - 69.1
     - 53.5
     - 75.0
   * - Gate capacitance, top-plate cell (fF)
     - 10.7
     - 14.3
     - 10.7
     - 17.3
   * - Gate capacitance, 32 + 2 cells (pF)
     - 1.73
     - 2.24
     - 1.73
     - 2.44

None of these figures has a limit. The bench also prints the R-times-Cu
spread of ten other gate sizings (``sweep_ln*_lp*_rcu_var_ns``), which the
target prints in full. The sampling cell's own sizing (NMOS 0.4 µm, PMOS
0.2 µm long) gives the least spread at every crossing but ff, 1.08 V, where
the 0.3 µm NMOS gives 0.010 ns against 0.012 ns. The slowest switch is at
ss, cold, low supply, where the largest cell resistance, 1.04 kΩ, and Cu
(70 fF) make a time constant of 73 ps. The passives change only the gate charge of the test
capacitor, so the two ss corners agree to the last digit elsewhere.

.. list-table:: Offset bench, two mismatch samples each
   :header-rows: 1

   * - Corner
     - Sample
     - Trim code
     - Trimmed (LSB)
     - Trimmed, vcm + 25 mV (LSB)
     - Trimmed, vcm − 25 mV (LSB)
     - Untrimmed (mV)
   * - ss_1p08V_m40C
     - 10001
     - 15
     - +0.415
     - +0.414
     - +0.417
     - +2.06
   * - ss_1p08V_m40C
     - 10002
     - 16
     - +0.389
     - +0.408
     - +0.396
     - +0.54
   * - ff_1p08V_85C
     - 10001
     - 15
     - +0.279
     - +0.250
     - +0.244
     - +2.90
   * - ff_1p08V_85C
     - 10002
     - 15
     - −0.474
     - −0.467
     - −0.478
     - +1.36
   * - ss_bcs_1p08V_m40C
     - 10001
     - 15
     - +0.444
     - +0.443
     - +0.447
     - +2.17
   * - ss_bcs_1p08V_m40C
     - 10002
     - 16
     - +0.420
     - +0.439
     - +0.426
     - +0.56
   * - ff_wcs_1p32V_85C
     - 10001
     - 15
     - +0.184
     - +0.180
     - +0.185
     - +2.91
   * - ff_wcs_1p32V_85C
     - 10002
     - 15
     - −0.391
     - −0.392
     - −0.417
     - +1.45

The trimmed limit is ±1 LSB, and every sample meets it, with 0.47 LSB or
less either way. No search ended at code 0 or 31 (``trim_limit`` is 0 in
every run), and the codes, 15 and 16, stay next to the middle. The trimmed
offset barely moves when the common mode moves by 25 mV either way.

Mismatch results
----------------

Run: ``make mismatch``, ss and ff, seed set 1, schematic netlists. The
largest code error is limited to ±2 LSB.

.. list-table:: dc bench, eight mismatch samples a corner
   :header-rows: 1

   * - Corner
     - Sample
     - Largest error (LSB)
     - Trim code
     - Search ended at 0 or 31
   * - ss_1p08V_m40C
     - 10001
     - 1
     - 17
     - no
   * - ss_1p08V_m40C
     - 10002
     - 1
     - 15
     - no
   * - ss_1p08V_m40C
     - 10003
     - 1
     - 14
     - no
   * - ss_1p08V_m40C
     - 10004
     - 0
     - 17
     - no
   * - ss_1p08V_m40C
     - 10005
     - 0
     - 15
     - no
   * - ss_1p08V_m40C
     - 10006
     - 1
     - 13
     - no
   * - ss_1p08V_m40C
     - 10007
     - 1
     - 17
     - no
   * - ss_1p08V_m40C
     - 10008
     - 1
     - 15
     - no
   * - ff_1p32V_85C
     - 10001
     - 1
     - 16
     - no
   * - ff_1p32V_85C
     - 10002
     - run failed
     - run failed
     - run failed
   * - ff_1p32V_85C
     - 10003
     - 1
     - 14
     - no
   * - ff_1p32V_85C
     - 10004
     - 1
     - 16
     - no
   * - ff_1p32V_85C
     - 10005
     - 1
     - 15
     - no
   * - ff_1p32V_85C
     - 10006
     - 1
     - 14
     - no
   * - ff_1p32V_85C
     - 10007
     - 1
     - 16
     - no
   * - ff_1p32V_85C
     - 10008
     - 1
     - 16
     - no

Fifteen of the sixteen samples convert every input within 1 LSB, and no trim
search ran into either end of the code range. The trim codes lie between 13
and 17 around the middle code 16, so the offsets of these samples use less
than a fifth of the range.

The run fails because sample 10002 at ff stopped with "timestep too small"
at 3.2258 µs, 0.8 ns after the rising clock edge of a decision in the
second conversion (input −0.6 mV, top plates 1.4 mV apart, trim code 16).
The deck's later measures then have no sixth ``valid`` edge, and the post
step has no record to read, so that sample has no figures. Only this sample's
log also warns at the start that the comparator's three rppd resistors
exceed the model's ``vmax``. The sample repeats with its seed:

::

    signoff sim benches/mismatch.toml dc --corner ff_1p32V_85C --samples 2 --seed 1


How mismatch is applied
-----------------------

A sample's deck loads the kit's ``mos_ss_mismatch`` (or ``mos_ff_mismatch``)
and ``cap_wcs_mismatch`` (or ``cap_bcs_mismatch``) sections and sets its
own seed, and the summary checks both lines in every sample's deck. In those
sections every ``cap_cmim`` instance draws its area factor (1 % over the
square root of its area in µm²) and every ``sg13_lv`` instance draws its own
threshold and mobility shift. The DAC's capacitors are separate instances
with ``m=1``, so each one gets its own draw. To see that the draws are
really made, the header of the sample decks with seeds 10001 and 10002 at ss
was run with two unit capacitors (6.78 µm square) and two preamplifier input
devices (16 µm by 2 µm) side by side:

.. list-table::
   :header-rows: 1

   * - Header
     - C1 (fF)
     - C2 (fF)
     - Id1 (µA)
     - Id2 (µA)
   * - seed 10001
     - 76.91
     - 76.98
     - 224.9
     - 228.7
   * - seed 10002
     - 76.92
     - 77.08
     - 225.2
     - 224.8
   * - the same without the ``_mismatch`` sections
     - 76.91
     - 76.91
     - 225.9
     - 225.9

The two capacitors differ by 0.09 % and 0.21 %, against 0.15 % expected for
that area, and the two transistors by 1.7 % and 0.2 %. Without the mismatch
sections the pairs are equal.

Simulation time
---------------

The CPU time is that of ``make`` and every process below it, on the
8-core machine while other simulations kept it fully loaded. A dc run took
about 520 CPU s, against about 415 s on a quieter machine. The crossings
ran with two runs at a time (``SWEEP_JOBS=2``) beside the last mismatch run.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Wall time
     - CPU time
   * - ``make crossings``
     - 12 without mismatch, 8 offset samples
     - 19.2 min
     - 2287 s
   * - ``make mismatch``
     - 16 dc runs
     - 49.4 min
     - 8370 s
