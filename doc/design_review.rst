Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the requirements and the plan. Each finding below was worked as a concrete
failing case. The table keeps the case, how bad it is, what we changed, and
which bench or test now exercises it. Where the covering run is not built yet,
the entry says so and the item is listed in ``signoff/pending``. Rows
marked E are failing cases found later on the built converter.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With the fine range centred on the level where the coarse search
       stopped, an upset coarse decision could only be corrected in one
       direction. An input of +0.240 V whose decision at +0.25 V flips to
       "above" came out as code 640 instead of 634.
     - After the coarse search stops, the controller switches one unit on
       one side only, so the DAC moves half a unit towards the last
       decision. The fine search then has 32 LSB of margin both ways.
     - ``tests/test_ctrl.py`` flips each coarse decision both ways near the
       coarse thresholds and checks the code. The dc bench has three inputs
       within a third of an LSB of a coarse threshold.
   * - R2
     - high
     - A capacitive trim on the latch nodes scales with the latch pair's
       overdrive, which moves by more than 2x between the slow-cold and
       fast-hot corners, so one set of five trim capacitors cannot give a
       step under 1 LSB and enough range everywhere.
     - The preamplifier's output common mode is set by a device of the latch
       pair's type, so the overdrive tracks its threshold. The trim step
       target is under 1 LSB at every corner with at most 2.5x spread, and
       the controller raises ``trim_limit`` when the search ends at 0 or 31.
     - trim bench (step and range in converter LSB, three corners); offset
       bench over 20 mismatch samples at three corners.
   * - R3
     - high
     - Reusing the bottom-plate switch for the top plate gives a device so
       large that its charge injection at ff, 85 °C pulls both top plates
       down by 0.2 to 0.6 V, far enough to turn the switch back on for a
       large input.
     - A separate ``top_switch`` cell, small and with half-size dummies,
       budgeted at a common-mode step of 20 mV at opening.
     - dc bench prints ``topcm_step_mv`` at the first opening at each corner.
   * - R4
     - medium
     - DAC and preamplifier settling were each budgeted against the full
       half clock. Together they left up to 0.4 LSB of lag at the latch
       after the first fine step, which no redundancy covers.
     - One budget for the chain: 1/4 LSB of a 32-LSB step at the latch within
       24 ns at ss, −40 °C, 1.055 V.
     - dc bench prints ``settle_fine_lsb``, the lag of the top plates at the
       latch edge after the first fine step, and ``settle_preamp_lsb``, the
       lag at the preamplifier output, at each corner (R15).
   * - R5
     - medium
     - 20 clocks at 20 MHz are exactly three periods of 3 MHz, so a free
       running ripple meets every conversion at the same phase and the six
       codes agree by construction.
     - The ripple bench keeps exactly 3 MHz and steps the ripple phase by a
       sixth of its period at the start of each conversion.
     - ripple bench prints the phase measured at each sampling instant.
   * - R6
     - medium
     - The residue reaches the comparator attenuated by 16 Cu/C_top, so a
       comparator bench that divides by the input LSB understates offset,
       trim step and noise by about a sixth.
     - Comparator figures are in converter LSB, with the attenuation measured
       on the DAC netlist in the same bench.
     - offset and trim benches print the ratio they used.
   * - R7
     - medium
     - Monotonic fine switching pulls the top-plate common mode 51 mV below
       the level where the trim was found, and at ss, −40 °C the
       preamplifier tail leaves saturation there.
     - The half-unit move of R1 raises the common mode by 26 mV first, so
       the fine decisions stay within 0.5 V ± 26 mV. The preamplifier is
       designed for 0.45 to 0.55 V.
     - offset_cm bench: the trimmed offset at vcm ± 25 mV with the code
       found at vcm, on the nominal sample at each corner, held by our own
       rows within ±1 LSB and within 0.25 LSB of the offset at vcm.
   * - R8
     - medium
     - The sampling gate's resistance changes by 5x over the input range,
       which puts a third harmonic at −60 dBc and costs 2 dB of SNDR.
     - The gate is sized from a sweep of R(vin) against channel length at
       ss, −40 °C, 1.055 V, aiming at 0.1 ns of R·Cu variation.
     - ``benches/switch_sweep.sp`` (design-time, outside CI), and the
       model bench, whose tracking term takes R(vin) from a dc sweep of the
       switch at each corner. SFDR of the worst draws is 71.1 to 71.9 dB
       (CI run of commit 63e8417).
   * - R9
     - medium
     - 34 large switches switch 80 to 220 pF of gate a conversion, which
       alone breaks the 250 µW limit.
     - Every switch gate is counted in the power budget, at most 3 pF a
       conversion.
     - dc bench ``power_uw`` at typical.
   * - R10
     - medium
     - With every bench and the planted faults, CI needed more core-minutes
       than 30 minutes on 8 cores give.
     - Each bench has a CPU budget, trip points use bisections of at most 10
       steps, and faults are aimed at short benches.
     - ``make cpu`` times each bench at one corner; the measured figures are
       in ``doc/simulation_time.rst``.
   * - R11
     - medium
     - One comparison per trim bit with 0.25 LSB rms of comparator noise
       leaves about 2 % of parts outside ±1 LSB after trim.
     - Each trim bit is decided by a majority of three comparisons.
     - ``tests/test_ctrl.py`` and the logic bench check the search with
       planted vote upsets. The model bench calibrates each of its 20 draws
       with noisy votes (0.08 to 0.13 LSB rms estimated from .noise), and
       its largest residue was 0.43 LSB (CI run of commit 63e8417).
   * - R12
     - low
     - At ss, −40 °C the two thresholds of the StrongARM's cross-coupled
       pairs add up to more than the supply, so a small input regenerates
       slowly.
     - Decision budget of 5 ns for 1 mV at ss, −40 °C, 1.055 V with the trim
       bank attached.
     - comparator bench at the corner supply (the row) and at 1.055 V.
   * - R13
     - high
     - Review of the first cut: a successive trim search keeps the last
       code whose trip point lies below zero, so the residue is one-sided.
       The 60 offset runs gave −0.87 to +0.03 LSB, every dc and ripple
       error was 0 or −1, and with a 1.12 LSB step at ff one sample could
       reach −1.12 LSB.
     - The search runs half a step low: one trim unit on latch node b while
       ``cal_done`` is low, off afterwards like its twin on node a, so the
       search ends within half a step both ways. Trim units are separate
       instances so that each draws its own mismatch. The bit-0/bit-1
       mismatch belonged to a discarded capacitor size; the trim bench
       prints the smallest step beside the largest.
     - offset bench, 20 mismatch samples at each corner
       (``offset_trimmed``); trim bench ``step_lsb`` and ``step_min_lsb``.
   * - R14
     - medium
     - Review of the first cut: the offset bench was two thirds of CI
       (60 runs of about 106 CPU s) before any extraction.
     - After calibration the bench drives the top switches and comparator
       enable itself and decides on every cycle, with windows sized to each
       figure. With the extracted comparator CI still took 40 minutes, so
       the sampling switches of a side now share one gate driver, the
       offset and trim benches load the comparator with the capacitor
       arrays alone, the offset bench stops the controller's clock after
       calibration, and sign-off keeps ngspice's usual time-step control
       (``xtrtol=7``). The controller's own search from reset is kept, and
       no sample, corner or figure was dropped.
     - ``bash .ci/run`` in a fresh clone of commit 1c7ee08: 887 s;
       ``doc/simulation_time.rst``.
   * - R15
     - medium
     - Review of the first cut: the settling figure stopped at the top
       plates, while R4's budget is at the latch input.
     - The dc bench measures the lag at the preamplifier output too. On the
       extracted comparator it showed 1.8 to 2.9 LSB, and the preamplifier
       now runs at four times the current with a quarter of the load.
     - dc bench ``settle_preamp_lsb`` at each corner.
   * - R16
     - medium
     - Review of the first cut: the preamplifier's recovery after a
       full-scale run of coarse decisions was never run.
     - A recovery bench at ss, −40 °C, 1.055 V: eight full-scale decisions
       of one sign, then ±¼ LSB. It failed on the first extracted
       comparator and passes after the fix of R15.
     - ``make recovery`` (outside CI).

Two proposals were not taken: a sixth trim bit, because the specification
asks for five and the fix of R2 keeps five, and an extra half-unit capacitor
on each side, because the fix of R1 needs none.

Plan past the specification
---------------------------

A second review read the plan for the work past the specification (the
drawn DAC and switches, the drawn core, the modes) against the built
design, by hand and without simulation. Its findings are numbered from R13
in that review, so the numbers below are its own and are not the entries
R13 to R16 above. R13, R15 and R16 belong to the tracking and request
modes, which are now built; R14 belongs to the averaged mode, which is
not.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - high
     - The modes' transistor rows as first planned (tracking recovery, the
       trim code held, the averaged staircase) need about 480 µs of the
       whole converter, some 16,000 CPU s on top of CI.
     - Long records use the model at three corners and the counter's
       sequences go in the logic bench. The transistor versions are make
       targets with recorded results, and CI keeps short transistor runs.
     - Model rows ``track_recovery``, ``track_sine_steps`` and
       ``track_dc_steps`` at three corners; logic bench cases with planted
       vote patterns; in transistors the vote bench (two frames of the
       comparator's assembly) and the dc bench's six tracked frames, and the
       request bench (three requests), at three corners; ``make
       track-recovery`` outside CI (three steps at tt, five at ss and two at
       ff after a 3 mV step, the last 47, 79 and 31 frames after it). CI with the modes took 27.2 and 27.6 minutes for
       ``make test`` in the eighth and ninth CI runs
       (``doc/simulation_time.rst``).
   * - R14
     - medium
     - A dither of 0 to 0.75 LSB spans one LSB, so a code 1.22 LSB wide
       leaves a stretch with no transition and a quarter-LSB staircase
       gives equal averages in most placements.
     - Spread the dither over four LSB by also holding the 1 and 2 LSB
       fine plates at 0 V during sampling in a known pattern, and subtract
       its sum.
     - Waiting for the averaged mode.
   * - R15
     - medium
     - A tracking vote taken while the bottom plates track the input reads
       the input's slope as offset, about ±9 LSB for a full-scale sine near
       fs/3.
     - The vote is taken with the DAC held still: two clocks at the start
       of each frame with the top switches closed and the sampling switches
       off, then three clocks of tracking.
     - Model row ``track_sine_steps`` (a −0.5 dBFS sine at fs/3 + 500 Hz,
       1,000 conversions, at most one step, three corners); the sampling
       network's own row ``track_short`` (a 1 V step through 1 kΩ settled
       within 0.49 mV 125 ns after it, three corners, extracted).
   * - R16
     - medium
     - A sign-counting loop with a step much larger than the comparator's
       noise cycles between the two trim codes either side of zero.
     - Convert on one code and probe its neighbours in alternate frames,
       stepping only when both agree over 16 votes.
     - Logic bench cases with steady, noisy and one-sided vote patterns
       against the reference model; model rows ``track_dc_steps`` and
       ``track_sine_steps`` (1,000 conversions with noise, at most one step,
       three corners); the planted fault ``track_probe_held``.
   * - R17
     - low
     - The plan allowed 168 fF of top-plate parasitic a side, but the fine
       plates are on the top plate too, so the full allowance would lift
       the trim step at ff to about 1.0 LSB.
     - Wiring and switch limited to about 75 fF a side, and the ff trim
       step held under 1 LSB on the extracted array and comparator.
     - The array's own row ``top_parasitic`` (15 fF a side on its
       extraction, ``signoff run`` of ``signoff/cdac_array.toml``), and the
       converter's row ``trim_step_budget``, the trim bench at every corner
       on the extracted array and comparator (0.66, 0.39 and 0.91 LSB at
       tt, ss and ff in the eighth CI run).
   * - E1
     - high
     - At ff, 85 °C a conversion whose input crossed to the other end of
       full scale was 4 LSB off.
     - Stronger plate drive, drivers wholly on vref.
     - ``ends`` bench, three corners; the drivers' ``plate_hold`` row.
