hazel-sar datasheet
===================

hazel-sar is a 10-bit, 1 MS/s fully differential successive-approximation
ADC for IHP SG13G2. It is the housekeeping converter of a low-power radio
(battery voltage, RSSI, on-die temperature sensor) and runs from the 1.2 V
supply that it shares with the digital baseband. It trims its own comparator
offset every time it leaves reset, and its coarse search has one redundant
bit, so a decision upset by a supply edge is corrected by the fine search.

Block diagram
-------------

::

             sample_driver
                   |
   vinp --> sample_switch x16 --> cdac (P) --- top plate P ---+
                                   ^       top_switch -- vcm  +--> comparator --> sar_ctrl --> d9..d0, valid
   vinn --> sample_switch x16 --> cdac (N) --- top plate N ---+    preamplifier,   (SystemVerilog)     |
                   |               ^                               StrongARM,                          |
             sample_driver   unit and fine drivers,                trim_bank                           |
                             cdac_array                                                                |
                                   +---------------------- unit, fine, trim, sampling control <--------+

Features
--------

- 10 bits, 2 Vpp differential full scale, 1 MS/s from a 20 MHz clock
- bottom-plate sampling on cap_cmim arrays, no ideal or behavioural part in the analog path, and every analog cell drawn and simulated from its extraction
- sampling gates, switch wells and the DAC drivers on vref, so that supply ripple does not reach the sampled charge or the held plates at any input level
- coarse search on sixteen equal units that stops as soon as two neighbouring decisions disagree, then seven binary fine decisions that overlap the coarse step by half a unit
- comparator of a resistively loaded preamplifier and a StrongARM latch, with a five-bit capacitive trim bank on the latch nodes
- offset trim by a majority-voted binary search at every reset release, first code 2.24 µs after release
- no feedback amplifier and no self-biased block, so no stability or start-up figure applies (the preamplifier's tail is mirrored from a resistor to vref)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - vinp, vinn
     - in
     - 0 to 1.0 V each, common mode 0.5 V
     - differential input, 2 Vpp full scale
   * - vref, vrefn
     - in
     - 1.0 V and 0 V
     - DAC references, each with its own return
   * - vcm
     - in
     - 0.5 V
     - top-plate common mode during sampling and calibration
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - shared with the baseband
   * - clk
     - in
     - CMOS, 20 MHz
     - conversion clock
   * - rst_n
     - in
     - CMOS, active low
     - asynchronous reset, release synchronised inside
   * - d9 … d0
     - out
     - CMOS
     - code, offset binary (code 512 at zero input)
   * - valid
     - out
     - CMOS
     - high for one clock when d9 … d0 carry a new code
   * - t4 … t0
     - out
     - CMOS
     - trim code of the conversions, found by the calibration and moved by tracking
   * - cal_done
     - out
     - CMOS
     - high once the trim search has ended
   * - trim_limit
     - out
     - CMOS
     - the trim code is 0 or 31, so the offset may lie beyond the trim range
   * - cont
     - in
     - CMOS, synchronised inside
     - high for continuous conversion, low for conversion on request
   * - start
     - in
     - CMOS, synchronised inside
     - a rising edge requests one conversion while cont is low. start
       must stay high for longer than one clock period (50 ns at 20 MHz). A
       shorter pulse can be lost.
   * - track
     - in
     - CMOS, synchronised inside
     - high for background offset tracking
   * - busy
     - out
     - CMOS
     - high through the trim search and from an accepted start until its code is out

Timing
------

A conversion frame is 20 clocks (1 µs at 20 MHz). The bottom plates track
the input for five clocks, the top plates are released on a rising edge
half a clock before the bottom plates, and up to fifteen comparator
decisions follow, one on each rising edge. The controller reads each
decision on the falling edge and moves the DAC on it. An input near
mid-scale needs two coarse decisions and a full-scale input eight, so a
conversion takes nine to fifteen decisions, and the unused clocks idle at
the end of the frame. The code and a one-clock ``valid`` pulse appear
together at the end of the frame, and the code does not change between
pulses.

At reset release the controller waits two falling edges for its reset
synchroniser and eight clocks for the top plates to settle at vcm. It then
searches the five trim bits from the top, with three comparisons for each
bit and the majority kept, and starts converting. The first ``valid`` pulse
comes 2.24 µs after the release at every corner (dc bench, transistors,
CI run of commit 361bb69).

Modes
-----

Two static inputs set how the converter runs. With ``cont`` high and
``track`` low it converts continuously as described above, and every row
of the specification is measured that way. The other two modes serve a
housekeeping converter that is idle most of the time and must hold its
offset while the die warms up during reception.

.. list-table::
   :header-rows: 1

   * - ``cont``
     - ``track``
     - Operation
   * - 1
     - 0
     - continuous conversion, one code a microsecond
   * - 1
     - 1
     - continuous conversion with background offset tracking
   * - 0
     - 0 or 1
     - one conversion on each rising ``start``, powered down in between,
       with a vote in each requested frame when ``track`` is high

``cont`` and ``track`` pass through two-flip-flop synchronisers, so they can
change at any time, and a change takes effect at the next frame. ``start``
passes through a synchroniser too, which samples it once each clock, on the
falling edge: ``start`` must stay high for longer than one clock period (50 ns
at 20 MHz). A shorter pulse can be lost. The trim search runs at every reset
release in every mode, and ``busy`` is high through it.

Offset tracking
   With ``track`` high each frame starts with two vote clocks. The top
   switches hold both plates at vcm, the sampling switches stay off and the
   drivers hold the DAC at its starting pattern, so the comparator sees its
   inputs shorted as in the trim search, and no input slope reaches it. The
   trim lines carry a neighbour of the conversion code c, c+1 in even frames
   and c−1 in odd ones, and the comparator decides once at the end of the
   second clock. The lines then return to c, the bottom plates track the
   input for the remaining three clocks, and the conversion follows as
   usual, so the frame stays 20 clocks long. t4 … t0 show the probed code
   during the vote clocks. A vote of 1 at c+1 means that the offset lies
   above that code's trip point, and a vote of 0 at c−1 that it lies below
   that one. A counter counts equal votes in a row, and c steps by one
   towards them when the count reaches 16, that is when both neighbours
   have answered the same way eight times each. While the offset lies
   between the trip points of c−1 and c+1 the votes alternate and c stays.
   The counter clears on every step and on reset.

Conversion on request
   With ``cont`` low the converter powers down after the trim search and
   after every code. The preamplifier's bias is switched off at vref, the
   comparator's latch clock stops, the top switches hold the plates at vcm
   and the DAC holds its starting pattern, while the clock keeps running. A
   rising ``start`` raises ``busy``, powers the comparator up, waits six
   clocks for its bias and runs one frame. The code comes out with its
   ``valid`` pulse as in continuous mode, ``busy`` falls and the converter
   powers down again. A ``start`` while ``busy`` is high is ignored, and the
   trim code is kept, so no new search runs.

The figures of the modes come from the CI run of commit 361bb69, with every
analog cell extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - First ``valid`` after a rising ``start``
     - 1.44 µs
     - 1.44 µs
     - 1.44 µs
     - transistors, request bench (limit 2 µs)
   * - Current from VDD, vref and vcm, powered down, clock running
     - 45 nA
     - 10 nA
     - 1.68 µA
     - transistors, request bench (limit 100 nA at tt)
   * - Energy of one request, from ``start`` to 1.55 µs later
     - 46.8 pJ
     - 37.5 pJ
     - 59.6 pJ
     - transistors, request bench, analog part only
   * - Controller, powered down with the clock running
     - 7.7 µW
     -
     -
     - OpenROAD flow, typical library
   * - Code error of three requested conversions, largest
     - 1 LSB
     - 0 LSB
     - 1 LSB
     - transistors, request bench (limit 2 LSB)
   * - Code error of the six DC inputs with tracking on, largest
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - transistors, dc bench (limit 2 LSB)
   * - Conversions to recover within 1 LSB after a 3 mV offset step
     - 31
     - 47
     - 57
     - model, worst of 20 draws (limit 200)
   * - Steps of c over 1,000 conversions, sine near fs/3 and DC
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - model, worst of 20 draws (limit 1)

The powered-down current at tt is 14 nA from VDD, 30 nA from vref and
2 nA into vcm. At ff, 85 °C it is leakage, 1.47 µA of it from vref, where
the DAC drivers and the sampling switches' wells sit. The comparator's own
share is its tail's leakage, 7.3 nA at tt and 204 nA at ff (comparator_pd
bench). With the clock running at 20 MHz the controller's 7.7 µW is most
of the idle power: at 1 kS/s of requests the analog part averages about
90 nW (46 nW powered down and 47 pJ a request), so a system that stops the
clock between requests saves most of it.

Electrical characteristics
--------------------------

Figures are taken at the three sign-off corners: tt (1.2 V, 27 °C),
ss (1.08 V, −40 °C, worst-case passives) and ff (1.32 V, 85 °C, best-case
passives), with references of 0 and 1.0 V, vcm at 0.5 V and a 20 MHz clock.
Min and max are the extremes over those corners, and typical is tt, except
where a row names fewer corners. Every figure comes from the ``signoff run``
of the CI run of commit 361bb69. "Transistors" means ngspice with every
analog cell extracted from its drawn layout. "Model" means the Python model of ``hazel/model.py`` with its
parameters from block runs at the same corner in that run. One LSB is
1.953 mV at the input.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     -
     - 10
     -
     - bit
     -
   * - Conversion rate
     - 20 MHz clock
     -
     - 1
     -
     - MS/s
     -
   * - Full scale
     - differential
     -
     - 2
     -
     - Vpp
     -
   * - Code error, six DC inputs
     - after calibration
     - 1
     - 1
     - 1
     - LSB
     - transistors, dc bench
   * - Code error near full scale
     - eight inputs within 1.5 % of either end, each moving to the other end during its decisions
     - 0
     - 0
     - 1
     - LSB
     - transistors, ends bench
   * - Model against transistors
     - same six inputs and trim code
     - 0
     - 0
     - 1
     - LSB
     - model and transistors, dc bench
   * - SNDR
     - 497.8 kHz, −0.5 dBFS, worst of 20 mismatch draws, 50 mVpp 3 MHz VDD ripple
     - 59.6
     - 59.9
     - 59.9
     - dB
     - model
   * - ENOB
     - same
     - 9.60
     - 9.66
     - 9.66
     - bit
     -  model
   * - SFDR
     - same, lowest of the draws
     - 71.2
     - 71.5
     - 71.5
     - dB
     - model
   * - INL, largest of the draws
     - endpoint fit
     -
     - 0.52
     - 0.60
     - LSB
     - model
   * - DNL, largest of the draws
     -
     -
     - 0.28
     - 0.31
     - LSB
     - model
   * - Missing codes
     -
     -
     - 0
     -
     -
     - model
   * - INL of the arrays alone
     - extracted capacitances, ideal comparator, noiseless ramp
     -
     - 0.21
     - 0.26
     - LSB
     - model, array bench
   * - DNL of the arrays alone
     - same
     -
     - 0.09
     - 0.13
     - LSB
     - model, array bench
   * - Offset after calibration
     - inputs shorted, 20-run mismatch set a corner
     - −0.50
     -
     - +0.50
     - LSB
     - transistors, offset bench
   * - Comparator offset before trim
     - same runs, at the comparator
     - −2.30
     -
     - +3.55
     - mV
     - transistors, offset bench
   * - Trim step, largest
     - input-referred
     - 0.39
     - 0.66
     - 0.91
     - LSB
     - transistors, trim bench
   * - Comparator noise, input-referred
     - preamplifier .noise, estimate
     - 0.085
     - 0.108
     - 0.130
     - LSB rms
     - block run, model parameter
   * - kT/C noise, input-referred
     - differential, estimate
     - 0.037
     - 0.044
     - 0.051
     - LSB rms
     - block run, model parameter
   * - Offset shift with VDD
     - trip point, ±25 mV on VDD
     - 0
     - 0.11
     - 0.34
     - LSB/V
     - block run, model parameter
   * - Code spread under VDD ripple
     - 50 mVpp 3 MHz square, 2 ns edges, ss at −40 and 85 °C, inputs at +1.3 LSB, −0.9 V and 3 LSB above −0.375 V
     -
     - 0
     - 0
     - LSB
     - transistors, ripple bench
   * - Comparator decision, ±1 mV
     - ss at −40 and 85 °C
     -
     - 4.46
     - 4.71
     - ns
     - transistors, comparator bench
   * - First code after reset release
     - calibration included
     - 2.24
     - 2.24
     - 2.24
     - µs
     - transistors, dc bench
   * - Decisions a conversion
     - largest
     -
     - 15
     - 15
     -
     - transistors, dc bench

The noise rows are estimates, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The comparator figure
is the preamplifier's output noise at rest, integrated over its whole band
and divided by its gain, and leaves out the latch. The kT/C figure is the
charge noise frozen on the top plates, kT times the top node's capacitance,
referred to the input through the array. Both are drawn afresh for every
sample and decision in the model. The capacitor mismatch of the model is the
kit's constant, not a simulation: the cap_cmim mismatch model draws each
capacitor with a relative sigma of 1 % divided by the square root of its
area in µm², which is 0.15 % for a 70 fF unit. The comparator's offset
spread in the model (1.55 to 1.57 mV) is from eight mismatch runs of its
trip point at each corner.

Power
-----

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
     - Source
   * - Analog, VDD with both references and vcm
     - 36.2 µW
     - 28.7 µW
     - 45.6 µW
     - transistors, dc bench (limit 250 µW at tt)
   * - Controller
     - 54.5 µW
     -
     -
     - OpenROAD flow, typical library (1.2 V, 25 °C), routed parasitics
   * - Whole converter
     - 90.7 µW
     -
     -
     -

The sampling gate drivers and the DAC drivers' enable inverters run from
vref, so vref carries the DAC's switching, the sampling gates' charge, the
enable lines and the comparator's bias. Without the bias, a conversion
draws 4.8 to 6.8 pJ from vref at typical (the dc bench's energy figures),
of which the model puts 0.7 to 1.0 pJ in the DAC's own switching. The rest
is the gate charge of the 32 sampling switches and their lines (about
2.3 pF swung through 1 V), the enable lines of the DAC drivers and the
drivers' crossover current. The controller's figure is OpenSTA's on the routed design, with the
activity of 200 conversions of the logic bench's power workload at 1 MS/s.
The VCD is an RTL dump, so it annotates the ports and, through the drivers
of nets of the same name, 194 pins in all, including the register outputs,
the gated clocks and the gate enables. The other pins get OpenSTA's
propagated activity. Each register group has its own clock gate
(sg13g2_lgcp_1) that opens only in the cycles where the group can change,
which took the controller from 217 µW to 41 µW before the modes. The mode
synchronisers and the beat counter run on every clock, and the tracking
counter and request logic added 313 cells, which brought it to 54.5 µW in
continuous mode (sixth and eighth CI runs), against our aim of 40 µW. With the ENOB of
the model at typical (9.66 bit), the whole converter's figure of merit
P/(2^ENOB fs) is 112 fJ a conversion step.

Area
----

Area is reported and not bound. Every analog cell is drawn, and each figure
below is the area that ``signoff run`` of the cell's own configuration
reports for its layout (CI run of commit 361bb69), times the number of instances. The cells are not yet
placed together, so the total leaves out the wiring between them.

.. list-table::
   :header-rows: 1

   * - Block
     - Cell size
     - Instances
     - Area
   * - Comparator with its trim bank
     - 223.7 × 39.7 µm
     - 1
     - 8,873 µm²
   * - Capacitor array, one side (``cdac_array``)
     - 58.2 × 58.2 µm
     - 2
     - 6,784 µm²
   * - DAC drivers, one side (``dac_driver``)
     - 200.7 × 15.9 µm
     - 2
     - 6,394 µm²
   * - Sampling switch (``sample_switch``)
     - 8.2 × 22.7 µm
     - 32
     - 6,013 µm²
   * - Sampling gate driver (``sample_driver``)
     - 5.9 × 15.0 µm
     - 2
     - 180 µm²
   * - Top-plate switch (``top_switch``)
     - 5.2 × 7.4 µm
     - 2
     - 78 µm²
   * - Controller
     - 
     - 1
     - 13,191 µm², the standard-cell area of the routed design from the
       OpenROAD flow (979 cells, 105 flip-flops, 9 clock gates); the flow's
       die at 40 % core utilisation is 43,982 µm²
   * - Whole converter
     -
     -
     - about 41,500 µm² of cells before the wiring between them (about
       72,300 µm² with the flow's die)

The sampling switch is drawn with few, wide fingers (one in the NMOS, two
in the PMOS, side by side), which makes it taller than a compact layout of
the same devices, because Magic's extraction turns every finger into a transistor of
its own and 32 switches sit in every converter simulation. A substrate tie
runs up the NMOS's free side, so every part of its 20 µm diffusion lies
within the 20 µm of a tie that the kit's latch-up rule allows.

.. figure:: cdac_array_layout.png

   One side's capacitor array: sixteen units on the ring of the inner 5 × 5
   sites, the six fine plates in the centre and a ring of dummies tied to
   vss.

.. figure:: comparator_layout.png

   Comparator with its trim bank.

.. figure:: dac_driver_layout.png

   DAC drivers of one side, one column a plate in the array's plate order,
   with the enable inverters and the six columns of the shared enable
   devices on the left.

Curves
------

.. figure:: model_inl_dnl.png

   INL and DNL of the draw with the lowest SNDR at the corner with the lowest
   SNDR, from a noiseless ramp of 32 points a code (model).
   Eighth CI run, commit 15e1be2.

.. figure:: model_spectrum.png

   Output spectrum of the same draw, 4096 samples of a −0.5 dBFS sine at
   497.8 kHz with comparator and kT/C noise and the supply ripple (model).
   Eighth CI run, commit 15e1be2.

.. figure:: trim_transfer.png

   Comparator trip point against trim code at each corner, with cal_done low
   as during the search (trim bench, extracted comparator).
   Eighth CI run, commit 15e1be2.

.. figure:: tracking_recovery.png

   Offset tracking after a 3 mV step of the comparator's offset: the trim
   code c and the trimmed offset against conversion number (model at
   typical, parameters from block runs of the extracted cells, eighth CI
   run).

.. figure:: dac_energy.png

   Energy drawn from vref in one conversion. The dots are the six
   conversions of the dc bench at typical, with the comparator bias current
   that also runs from vref taken off (transistors). They include the
   sampling gate drivers and the DAC drivers' enable inverters, which run
   from vref. The lines are the model
   of this DAC's nominal array, and the same model for a binary array of the
   same total capacitance and smallest plate, switched trial and reset with
   the two sides in complement. The model counts only the arrays' own
   charge, without the drivers' capacitance and crossover current.
   CI run of commit 361bb69.

Integration notes
-----------------

References
   Each bottom plate is driven to vref or vrefn by an inverter that runs
   from the reference, so the DAC's steps follow the references and not
   VDD. A conversion draws 4.4 to 7.7 pJ from vref, the sampling gates'
   charge included (dc bench at the three corners, CI run of commit
   361bb69), in short
   pulses on
   the falling clock edges, and the comparator's bias takes a steady few
   microamperes from vref as well. The sampling gate drivers also run from
   vref, so that supply ripple cannot reach the sampled charge, and they
   draw the gate charge of the 32 sampling switches (about 2.3 pF, switch
   sweep at ss) from it once a conversion. Decouple vref and vrefn to their own
   returns next to the macro, because the fine steps must settle to a
   quarter LSB within half a clock.

vcm
   vcm charges the top plates during sampling and holds them during the trim
   search. It carries only the top plates' charge, and its level sets the
   comparator's input common mode.

Input driver
   Each input sees sixteen 70 fF units through its sampling switches for
   five clocks (250 ns). The benches drive the inputs from 1 kΩ, and the
   switch adds 62 to 1043 Ω depending on the input level at ss, −40 °C,
   the slowest corner (switch sweep, extracted switch). A driver that
   settles to a quarter LSB within 250 ns on 1.12 pF is enough. The input must stay between 0 and 1.0 V on each side.
   It may move anywhere in that range once the sample is taken, a step to
   the other end of full scale included. Near either end the off sampling
   switches then leak into the held plates at fast, hot corners (about
   0.6 µA a plate at ff, 85 °C), and the drivers are sized to hold the
   plates against it (driver_hold bench, CI run of commit 361bb69).

Reset
   Hold rst_n low across at least two falling clock edges. The trim search
   runs at every release with the inputs ignored, so a reset during
   reception costs about 2.2 µs of conversions. If trim_limit is high, the
   offset may be larger than the trim range, and the codes can carry an
   offset of more than one LSB.

Supply ripple
   The converter shares VDD with the baseband. Under a 50 mVpp, 3 MHz
   square ripple with 2 ns edges, six conversions of one input stayed on one
   code at ss, 1.08 V, at −40 °C and at 85 °C, both for an input just
   above mid-scale and for inputs at −0.9 V and 3 LSB above the coarse
   threshold at −0.375 V, where the two sides sample far apart (ripple,
   ripple_low and ripple_edge benches, every analog cell extracted).
   The sampling gates and the switches' wells run from vref for this
   reason.
