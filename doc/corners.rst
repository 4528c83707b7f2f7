Corner crossings and mismatch
=============================

Each sign-off corner moves everything one way: ss is slow transistors,
worst-case passives, low supply and cold, and ff is the opposite. A part can
also sit at a mix of these, for example fast transistors at low supply, or
slow transistors with best-case resistors and MIM capacitors. Two make targets cover these cases
outside CI. ``make crossings`` runs the short block benches at the corners
that the ranges of the specification allow (1.08 to 1.32 V, −40 to 85 °C)
but the sign-off corners leave out, and ``make mismatch`` runs the whole
converter over a fixed set of mismatch samples at ss and ff. The figures on this
page come from the comparator's extraction and the other cells' schematics,
except the first crossing run, which is described as a schematic run. The
latest runs simulate every analog cell from its extraction.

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
sign-off corners. The benches are the comparator, trim, switch sweep, ends
and offset benches. The ends bench is the whole converter on inputs near
either end of full scale, each moving to the other end during its
decisions, which is where the sampling switches' leakage into the held
plates is largest. The first four run without mismatch. The offset bench needs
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

Both bring the netlists, the controller library and the drawn
comparator up to date first, and then copy the netlists into the run folder, so that
every run of a sweep simulates the same circuit even if a schematic is
netlisted again while the sweep runs. The comparator is extracted once at
the start of each sweep. Note that the two targets must not be started
together, because both redraw the comparator's GDS after a change of its
script, and one can delete it while the other reads it.
Runs go to ``build/corners`` unless ``CORNERS_OUT`` names another folder,
and ``signoff sim``'s own output goes to a log beside each run folder. At the
end each target prints the table that ``signoff sim`` leaves
(``spec/table.md`` in the run folder), with signoff's own status for every
row, and fails when ``signoff sim`` fails. ``make crossings`` runs the
blocks and the offset bench as two sweeps, and the second runs even when the
first fails.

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
     - comparator, trim, switch_sweep, ends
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

``make mismatch`` runs ``benches/mismatch.toml``, which includes the
converter's configuration whole and adds rows with ``samples`` on the dc
bench's code error and decisions, because the converter's own dc rows hold
for the nominal run and ``signoff sim`` judges them there alone. ``make
crossings`` runs
``benches/crossings.toml``, which includes the converter's configuration whole
and adds the four crossing corners and the switch sweep. The cells, the
simulator settings and the rows are therefore the ones of sign-off, and
``signoff sim`` judges each row that a bench feeds at every corner it runs,
also where the row names fewer corners in sign-off (the comparator's
decision time, for example). The file is kept out of ``signoff/`` so that
CI does not run it.

Crossing results
----------------

Run: ``make crossings`` on the circuits of commit 361bb69, with the DAC
drivers that hold their plates against the sampling switches' leakage, both
modes built and their inputs inactive, all four corners, seed set 1, every
analog cell simulated from its extraction, at the simulator settings of
sign-off. Both halves exited 0 and every row is met. The comparator, trim,
switch and offset figures are the same as in the run on commit 62637d8,
because none of those benches holds a DAC driver.

.. list-table:: Comparator, trim and switch benches, no mismatch
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1p08V_m40C
     - ff_1p08V_85C
     - ss_bcs_1p08V_m40C
     - ff_wcs_1p32V_85C
   * - Decision for ±1 mV, −40 / 85 °C (ns)
     - 10 max
     - 4.46 / 4.71
     - 2.79 / 2.97
     - 4.44 / 4.67
     - 2.41 / 2.69
   * - Same at 1.055 V, −40 / 85 °C (ns)
     -
     - 4.67 / 4.86
     - 2.87 / 3.03
     - 4.66 / 4.83
     - 2.88 / 3.05
   * - Preamplifier gain, −40 / 85 °C
     -
     - 4.72 / 3.56
     - 4.89 / 3.65
     - 4.46 / 3.36
     - 5.45 / 4.04
   * - Largest trim step (LSB)
     - 2 max, 1 max (our own)
     - 0.39
     - 0.89
     - 0.43
     - 0.84
   * - Smallest trim step (LSB)
     -
     - 0.36
     - 0.81
     - 0.39
     - 0.78
   * - Trim range at the comparator (mV)
     -
     - −9.6 / +9.5
     - −20.7 / +20.4
     - −10.2 / +10.1
     - −20.0 / +19.9
   * - Sampling switch, largest R over 0 to 1 V (Ω)
     -
     - 1151
     - 232
     - 1151
     - 232
   * - Spread of R times Cu, cell (ns)
     - (0.1, plan)
     - 0.076
     - 0.010
     - 0.076
     - 0.010
   * - Top-plate switch R at 0.5 V (Ω)
     -
     - 4464
     - 2215
     - 4464
     - 1143

The sampling switch's resistance is that of the switch redrawn with one
NMOS and two PMOS fingers.

.. list-table:: Ends bench, whole converter, no mismatch
   :header-rows: 1

   * - Corner
     - Code errors of the eight conversions (LSB)
     - Largest (limit 2)
   * - ss_1p08V_m40C
     - 0, 0, 0, 0, 0, 0, 0, 0
     - 0
   * - ff_1p08V_85C
     - 0, 0, +1, 0, +1, 0, +1, 0
     - 1
   * - ss_bcs_1p08V_m40C
     - 0, 0, 0, 0, 0, 0, 0, 0
     - 0
   * - ff_wcs_1p32V_85C
     - +1, 0, +1, 0, 0, 0, +1, 0
     - 1

The inputs are +0.98926, −0.98926, +0.99512, −0.99512, +0.97168, −0.97168,
+0.98340 and −0.98340 V, each in the middle of its code. The fast corners
are where the switches leak, and at ff, 1.08 V, 85 °C the drivers' NMOS
also have the least gate drive. No conversion is more than 1 LSB off.

.. list-table:: Offset bench, two mismatch samples each
   :header-rows: 1

   * - Corner
     - Sample
     - Trim code
     - Trimmed (LSB)
     - Untrimmed (mV)
   * - ss_1p08V_m40C
     - 10001
     - 18
     - −0.010
     - −1.21
   * - ss_1p08V_m40C
     - 10002
     - 19
     - +0.205
     - −1.56
   * - ff_1p08V_85C
     - 10001
     - 17
     - +0.440
     - −0.65
   * - ff_1p08V_85C
     - 10002
     - 17
     - −0.147
     - −1.50
   * - ss_bcs_1p08V_m40C
     - 10001
     - 18
     - +0.023
     - −1.21
   * - ss_bcs_1p08V_m40C
     - 10002
     - 18
     - −0.244
     - −1.62
   * - ff_wcs_1p32V_85C
     - 10001
     - 17
     - +0.405
     - −0.63
   * - ff_wcs_1p32V_85C
     - 10002
     - 17
     - −0.048
     - −1.39

Every sample meets the ±1 LSB limit with 0.44 LSB or less, and no search
ended at code 0 or 31. The offset bench no longer runs the common-mode
frames, which have a bench of their own at the sign-off corners. The
samples' draws changed with the comparator's power-down switch.

Crossings on commit e3112e6
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings`` on commit e3112e6, all four corners, seed set 1,
with every analog cell simulated from its extraction (comparator, capacitor
arrays, DAC drivers, sampling switches and their drivers, top switches), at
the simulator settings of sign-off. Both halves exited 0 and every row is
met.

.. list-table:: Comparator, trim and switch benches, no mismatch
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1p08V_m40C
     - ff_1p08V_85C
     - ss_bcs_1p08V_m40C
     - ff_wcs_1p32V_85C
   * - Decision for ±1 mV, −40 / 85 °C (ns)
     - 10 max
     - 4.46 / 4.70
     - 2.80 / 2.98
     - 4.44 / 4.67
     - 2.42 / 2.69
   * - Same at 1.055 V, −40 / 85 °C (ns)
     -
     - 4.67 / 4.86
     - 2.88 / 3.03
     - 4.66 / 4.83
     - 2.89 / 3.05
   * - Preamplifier gain, −40 / 85 °C
     -
     - 4.72 / 3.56
     - 4.90 / 3.66
     - 4.47 / 3.37
     - 5.46 / 4.04
   * - Largest trim step (LSB)
     - 2 max, 1 max (our own)
     - 0.41
     - 0.87
     - 0.43
     - 0.84
   * - Smallest trim step (LSB)
     -
     - 0.36
     - 0.81
     - 0.39
     - 0.78
   * - Trim range at the comparator (mV)
     -
     - −9.6 / +9.5
     - −20.6 / +20.4
     - −10.2 / +10.1
     - −20.0 / +19.9
   * - Sampling switch, largest R over 0 to 1 V (Ω)
     -
     - 1043
     - 223
     - 1043
     - 223
   * - Spread of R times Cu, cell (ns)
     - (0.1, plan)
     - 0.069
     - 0.009
     - 0.069
     - 0.009
   * - Top-plate switch R at 0.5 V (Ω)
     -
     - 4464
     - 2215
     - 4464
     - 1143

The comparator bench runs both temperature ends at every corner. The
sampling switch's gates now run from vref, so its resistance no longer
depends on VDD, and the two corners of each process agree.

.. list-table:: Offset bench, two mismatch samples each
   :header-rows: 1

   * - Corner
     - Sample
     - Trim code
     - Trimmed (LSB)
     - vcm + 25 mV (LSB)
     - vcm − 25 mV (LSB)
     - Untrimmed (mV)
   * - ss_1p08V_m40C
     - 10001
     - 19
     - −0.138
     - −0.138
     - −0.170
     - −2.04
   * - ss_1p08V_m40C
     - 10002
     - 16
     - +0.045
     - +0.050
     - +0.039
     - +0.07
   * - ff_1p08V_85C
     - 10001
     - 18
     - +0.056
     - +0.085
     - +0.026
     - −2.44
   * - ff_1p08V_85C
     - 10002
     - 16
     - +0.333
     - +0.336
     - +0.328
     - +0.47
   * - ss_bcs_1p08V_m40C
     - 10001
     - 19
     - −0.137
     - −0.106
     - −0.168
     - −2.13
   * - ss_bcs_1p08V_m40C
     - 10002
     - 16
     - +0.044
     - +0.049
     - +0.039
     - +0.06
   * - ff_wcs_1p32V_85C
     - 10001
     - 18
     - +0.149
     - +0.182
     - +0.151
     - −2.21
   * - ff_wcs_1p32V_85C
     - 10002
     - 16
     - +0.304
     - +0.309
     - +0.298
     - +0.45

Every sample meets the ±1 LSB limit with 0.34 LSB or less, and no search
ended at code 0 or 31. The samples' draws changed with the drawn cells.

Crossings on commit 1c7ee08
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make crossings`` on commit 1c7ee08, all four corners, seed set 1,
with the comparator simulated from its extraction and the other cells from
their schematics, at the simulator settings of sign-off. All 20 runs
finished and every bounded figure is inside its limit.

.. list-table:: Comparator, trim and switch benches, no mismatch
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1p08V_m40C
     - ff_1p08V_85C
     - ss_bcs_1p08V_m40C
     - ff_wcs_1p32V_85C
   * - Decision for ±1 mV (ns)
     - 10 max
     - 4.33
     - 2.92
     - 4.31
     - 2.67
   * - Decision for ±1 mV, 1.055 V copy (ns)
     -
     - 4.53
     - 2.97
     - 4.51
     - 3.00
   * - Preamplifier gain
     -
     - 4.72
     - 3.66
     - 4.47
     - 4.04
   * - Largest trim step (LSB)
     - 2 max
     - 0.40
     - 0.92
     - 0.45
     - 0.89
   * - Smallest trim step (LSB)
     -
     - 0.36
     - 0.78
     - 0.39
     - 0.74
   * - Trim range at the comparator (mV)
     -
     - −9.6 / +9.2
     - −20.7 / +19.9
     - −10.3 / +9.8
     - −20.0 / +19.3
   * - Sampling switch, largest R over 0 to 1 V (Ω)
     -
     - 1042
     - 302
     - 1042
     - 201
   * - Spread of R times Cu, cell (ns)
     -
     - 0.066
     - 0.012
     - 0.066
     - 0.005
   * - Top-plate switch R at 0.5 V (Ω)
     -
     - 4464
     - 2215
     - 4464
     - 1143

The switch sweep has no limit. Its slowest case is ss, cold, low supply,
where 1.04 kΩ and Cu (70 fF) make a time constant of 73 ps, and it also
prints the spread of ten other gate sizings, which the target prints in
full. The passives change only the test capacitor's gate charge there, so
the two ss corners agree elsewhere.

.. list-table:: Offset bench, two mismatch samples each
   :header-rows: 1

   * - Corner
     - Sample
     - Trim code
     - Trimmed (LSB)
     - vcm + 25 mV (LSB)
     - vcm − 25 mV (LSB)
     - Untrimmed (mV)
   * - ss_1p08V_m40C
     - 10001
     - 13
     - −0.072
     - −0.081
     - −0.063
     - +1.55
   * - ss_1p08V_m40C
     - 10002
     - 18
     - +0.015
     - −0.013
     - +0.010
     - −1.26
   * - ff_1p08V_85C
     - 10001
     - 14
     - −0.227
     - −0.237
     - −0.214
     - +1.98
   * - ff_1p08V_85C
     - 10002
     - 17
     - −0.025
     - −0.027
     - −0.024
     - −1.33
   * - ss_bcs_1p08V_m40C
     - 10001
     - 13
     - −0.134
     - −0.148
     - −0.121
     - +1.56
   * - ss_bcs_1p08V_m40C
     - 10002
     - 18
     - +0.077
     - +0.075
     - +0.078
     - −1.25
   * - ff_wcs_1p32V_85C
     - 10001
     - 14
     - −0.098
     - −0.138
     - −0.088
     - +2.08
   * - ff_wcs_1p32V_85C
     - 10002
     - 17
     - +0.031
     - +0.035
     - +0.025
     - −1.16

The trimmed limit is ±1 LSB and every sample meets it with 0.24 LSB or
less. No search ended at code 0 or 31. A sample's draws depend on the
netlist, so these two samples changed when the offset bench dropped the DAC
drivers (design notes).

An earlier run of the same target on the schematic comparator (before the
comparator bench was mended) failed. At both fast crossings the comparator
bench printed no decision, because it held code 16 half a trim step off
balance, and on the schematic, without the latch wiring, that half step
put the trip point at +1.03 mV (ff, 1.08 V) and +1.28 mV (ff, wcs). The
trim step at ff, 1.08 V left the trim bench's window (more than about
2.3 LSB), and two trim runs (ss with bcs passives, ff with wcs passives)
stopped with "timestep too small" at ``top_p``. The comparator bench now
holds the balanced code (design notes). The schematic trim is about twice
as strong as the drawn one, whose latch wiring dilutes it, so the schematic
steps do not stand for the drawn comparator.

Mismatch results
----------------

Run: ``make mismatch`` on commit 62637d8, with both modes built, ss and ff,
seed set 1, every analog cell simulated from its extraction, at the
simulator settings of sign-off. The dc bench's run now also converts the six
inputs again with offset tracking on. ``signoff sim`` exited 0: the nominal
runs meet every dc row (code error 0 and 1 LSB at ss and ff, decisions 15,
first code 2.24 µs, model against transistors 0 and 1 LSB, 1 LSB with
tracking at both corners), and the rows on the samples are met (code error
0 to 1 LSB, decisions 15). The tracked frames' figures of the samples are
read from each run's log, because no row judges them on samples.

Every sample converts its six inputs within 1 LSB, with tracking on as
without, and no trim search ended at code 0 or 31. No sample's trim code
moved in its six tracked frames, which is expected, because a step needs
16 equal votes. The model's codes differ from the transistors' by up to
4 LSB on the samples, for the reason given below.

.. list-table:: dc bench, eight mismatch samples a corner
   :header-rows: 1

   * - Corner
     - Sample
     - Largest error (LSB)
     - Trim code
     - Largest error, tracking on (LSB)
     - Model against transistors (LSB)
   * - ss_1p08V_m40C
     - 10001
     - 0
     - 18
     - 0
     - 1
   * - ss_1p08V_m40C
     - 10002
     - 0
     - 15
     - 0
     - 2
   * - ss_1p08V_m40C
     - 10003
     - 0
     - 14
     - 0
     - 1
   * - ss_1p08V_m40C
     - 10004
     - 0
     - 16
     - 0
     - 1
   * - ss_1p08V_m40C
     - 10005
     - 1
     - 16
     - 1
     - 2
   * - ss_1p08V_m40C
     - 10006
     - 0
     - 13
     - 0
     - 0
   * - ss_1p08V_m40C
     - 10007
     - 0
     - 11
     - 0
     - 3
   * - ss_1p08V_m40C
     - 10008
     - 0
     - 14
     - 0
     - 0
   * - ff_1p32V_85C
     - 10001
     - 1
     - 17
     - 1
     - 2
   * - ff_1p32V_85C
     - 10002
     - 1
     - 16
     - 1
     - 2
   * - ff_1p32V_85C
     - 10003
     - 1
     - 15
     - 1
     - 1
   * - ff_1p32V_85C
     - 10004
     - 1
     - 17
     - 1
     - 1
   * - ff_1p32V_85C
     - 10005
     - 1
     - 16
     - 1
     - 2
   * - ff_1p32V_85C
     - 10006
     - 1
     - 14
     - 1
     - 1
   * - ff_1p32V_85C
     - 10007
     - 1
     - 14
     - 1
     - 4
   * - ff_1p32V_85C
     - 10008
     - 1
     - 14
     - 1
     - 1

Mismatch on commit 888921b
~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make mismatch`` on commit 888921b, ss and ff, seed set 1, with every
analog cell simulated from its extraction, at the simulator settings of
sign-off. ``signoff sim`` exited 0: the nominal runs meet every dc row (code
error 1 LSB at both corners, decisions 15, first code 2.24 µs, model
against transistors 1 LSB), and the rows on the samples are met (code error
0 to 1 LSB, decisions 15). A first run on commit e3112e6 ran the
converter's own configuration with ``--samples``, and signoff judged only
its nominal runs there, because none of its rows has samples. The sixteen
samples came out the same in both runs.

Every sample converts its six inputs within 1 LSB, and no trim search
ended at code 0 or 31. The model's codes differ from the transistors' by up
to 3 LSB on the samples. The model comparison is a nominal figure: in a
sample run the model's block runs draw their own mismatch, which is not the
converter's, so the model describes another part.

.. list-table:: dc bench, eight mismatch samples a corner
   :header-rows: 1

   * - Corner
     - Sample
     - Largest error (LSB)
     - Trim code
     - Model against transistors (LSB)
   * - ss_1p08V_m40C
     - 10001
     - 0
     - 17
     - 1
   * - ss_1p08V_m40C
     - 10002
     - 0
     - 14
     - 2
   * - ss_1p08V_m40C
     - 10003
     - 0
     - 18
     - 2
   * - ss_1p08V_m40C
     - 10004
     - 0
     - 13
     - 2
   * - ss_1p08V_m40C
     - 10005
     - 1
     - 13
     - 0
   * - ss_1p08V_m40C
     - 10006
     - 0
     - 18
     - 1
   * - ss_1p08V_m40C
     - 10007
     - 1
     - 13
     - 2
   * - ss_1p08V_m40C
     - 10008
     - 0
     - 14
     - 1
   * - ff_1p32V_85C
     - 10001
     - 1
     - 16
     - 2
   * - ff_1p32V_85C
     - 10002
     - 1
     - 14
     - 2
   * - ff_1p32V_85C
     - 10003
     - 1
     - 17
     - 3
   * - ff_1p32V_85C
     - 10004
     - 1
     - 14
     - 2
   * - ff_1p32V_85C
     - 10005
     - 1
     - 15
     - 2
   * - ff_1p32V_85C
     - 10006
     - 1
     - 17
     - 2
   * - ff_1p32V_85C
     - 10007
     - 1
     - 14
     - 3
   * - ff_1p32V_85C
     - 10008
     - 1
     - 15
     - 2

Mismatch on commit 1c7ee08
~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make mismatch`` on commit 1c7ee08, ss and ff, seed set 1, with the
comparator simulated from its extraction and the other cells from their
schematics, at the simulator settings of sign-off.
The largest code error is limited to ±2 LSB. All 16 runs finished, every
sample converts its six inputs within 1 LSB, and no trim search ended at
code 0 or 31.

.. list-table:: dc bench, eight mismatch samples a corner
   :header-rows: 1

   * - Corner
     - Sample
     - Largest error (LSB)
     - Trim code
     - Search ended at 0 or 31
   * - ss_1p08V_m40C
     - 10001
     - 0
     - 15
     - no
   * - ss_1p08V_m40C
     - 10002
     - 1
     - 16
     - no
   * - ss_1p08V_m40C
     - 10003
     - 0
     - 15
     - no
   * - ss_1p08V_m40C
     - 10004
     - 1
     - 16
     - no
   * - ss_1p08V_m40C
     - 10005
     - 1
     - 17
     - no
   * - ss_1p08V_m40C
     - 10006
     - 0
     - 17
     - no
   * - ss_1p08V_m40C
     - 10007
     - 1
     - 17
     - no
   * - ss_1p08V_m40C
     - 10008
     - 1
     - 19
     - no
   * - ff_1p32V_85C
     - 10001
     - 0
     - 15
     - no
   * - ff_1p32V_85C
     - 10002
     - 1
     - 16
     - no
   * - ff_1p32V_85C
     - 10003
     - 1
     - 15
     - no
   * - ff_1p32V_85C
     - 10004
     - 1
     - 16
     - no
   * - ff_1p32V_85C
     - 10005
     - 1
     - 16
     - no
   * - ff_1p32V_85C
     - 10006
     - 1
     - 16
     - no
   * - ff_1p32V_85C
     - 10007
     - 1
     - 17
     - no
   * - ff_1p32V_85C
     - 10008
     - 1
     - 17
     - no

The sample draws depend on the netlist, so they changed with the shared
sampling gate drivers, and these samples are not those of the earlier runs
below.

An earlier run of the target on the schematic comparator gave at most
1 LSB in the 15 samples that finished. Its ff sample 10002 stopped with
"timestep too small" 0.8 ns after a latch edge, and only that sample's log
warned that the preamplifier's rppd resistors exceeded their ``vmax``. The
same sample finished on the extracted comparator before the sampling
gate drivers were shared, and the cause was not chased further.
