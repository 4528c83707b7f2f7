Design notes
============

Each entry is a failure we met while building the converter, what caused it
and what we changed. Figures are from schematic netlists unless an entry
says otherwise.

Controller and co-simulation
----------------------------

One wide output vector does not load
   The d_cosim bridge that ``ngspice vlnggen`` writes tests each output bit
   with ``1 << i`` on a plain ``int``, so a 66-bit output port cannot work.
   The wrapper now drives four 17-bit vectors (three of 22 bits before the
   mode outputs). Verilator keeps ports of equal width in declaration order, and ``mk/ctrl.mk`` checks the generated order
   against the netlist's.

vlnggen reports success after a failed compile
   It exits 0 on a Verilog syntax error. The make rule checks for the library
   and the port order itself and deletes a library whose order is wrong.

Unsigned concatenation in the code clip
   ``{level[10], level}`` is unsigned in SystemVerilog, so codes below zero
   would have wrapped instead of clipping. The sum is now taken with
   ``$signed``. Lint found it before any simulation.

Reset needs a falling clock edge
   Verilator starts with every flop at zero and sees no reset edge at time
   zero. Benches hold ``rst_n`` low across at least two falling clock edges.

Clocking the idle registers
   Through the stock flow (flow bench runs while designing) the first
   controller came to 981 cells with 115 flip-flops and 217 µW at typical, 138 µW of it in the registers and
   50 µW in the clock tree, although most registers hold still for most of a
   frame. Each register group now has its own sg13g2_lgcp_1 gate, which
   opens only in the cycles where the group can change: the unit lines in
   two groups by search direction, the fine lines of each side, the code
   once a frame, the frame flags, the upper bits of the cycle count, and the
   trim state until calibration ends. The gates take the inverted clock, so
   the gated registers keep the falling-edge timing. The code, the level and
   both search steps are now read from the unit and fine lines, which
   removed 31 registers. The routed controller has 666 cells, 84 flip-flops
   and 8 gates and draws 41.0 µW (flow bench, CI run of commit 63e8417). The logic bench and the reset test pass
   unchanged, and a lockstep run against the first RTL over about six
   million cycles with random decisions and resets found no output that
   differed.

Gated clocks held in reset under Verilator
   The d_cosim test failed with the first gated RTL. Verilator applies an
   asynchronous reset that is low from time zero only at a clock edge, and
   with the gates shut no edge reached the registers. Every gate is open
   while the reset synchroniser holds reset.

Clock inverter cloned next to each gate
   The flow's repair cloned the single inverter on clk next to every load,
   which adds a cell switching at the full clock rate for each gate. A
   pre-tree script keeps that inverter single when it is clk's only load.
   The flow's delay-buffer balancing is off for the same reason, which
   leaves about 0.9 ns of skew that hold repair covers with six buffers.

Few pins annotated from the RTL activity
   OpenSTA's ``read_vcd`` matches pins only, so the logic bench's RTL dump
   annotated just the 69 ports and the gated clocks were estimated. The power
   script also puts each dumped net's activity on the driver of the net of
   the same name, which annotates 194 pins, among them the register
   outputs, gated clocks and gate enables. The rest is propagated by
   OpenSTA.

Idle power of the controller with its clock running
   The first cut of the power-down drew 20.9 µW in the controller, because
   the beat counter, the mode synchronisers and all eight gate latches ran
   on the free-running clock. One more clock gate in front of every group's
   gate now shuts while the converter is powered down, kept open for the
   clock that clears ``valid``, which gives 7.7 µW (flow bench, typical
   library). Clocking the synchronisers only where their levels are read
   saved 4 µW in continuous mode but raised the idle figure to 9.6 µW, and
   was dropped because the converter is meant to sit idle most of the time.
   The synchronisers and the beat counter still run on every clock in
   continuous mode, which took the controller from 41.0 to 54.5 µW there.

A start just before power-down was taken
   A ``start`` that rose up to two clocks before ``busy`` fell still woke the
   converter after its code, although it came while ``busy`` was high. The
   synchroniser's later stages are now set at power-down, so only an edge
   seen low after it counts, and the logic bench covers the case.

Icarus stopped on a random value in a task's arguments
   vvp crashed on a ``$dist_uniform`` call written inside a task's argument
   list once the bench's convert task changed. The value now goes through a
   local variable.

Stock routing tracks slowed the router
   The flow draws routing tracks on the standard-cell grid (0.48 µm across,
   0.42 µm up) on Metal1 to Metal5, where the kit's platform uses its own
   pitch for each layer. With the controller of the two modes, the
   detailed router spent 27 s on pin access with our tracks and 3 min 40 s
   with the platform's, and ended its first pass with 511 violations
   against 288, so the flow keeps its own tracks (one ``signoff sim`` of
   the flow bench with each, started together; the run with the platform's
   tracks was stopped there).

Sampling switches and DAC
-------------------------

Charge kick of the sampling gate at opening
   When ``smp`` falls the PMOS of each transmission gate turns off first and
   its channel charge kicks the floating bottom plate, and the top plate with
   it, up by about 0.4 V for less than a nanosecond before the unit drivers
   take over. With a 1.0 V input the bottom plates peak at 1.33 V at ss,
   −40 °C, 1.055 V and 1.46 V at ff, 85 °C, 1.32 V, while the top plate stays
   between 0.065 V and 0.89 V, so no junction conducts and the sampled charge
   is kept. It is left as it is and watched in the dc bench.

Supply ripple away from mid-scale
   The specification's ripple case sits 1.3 LSB above mid-scale, where
   both sides of the sampling network carry nearly the same level, and it
   showed no spread. The ripple decks at −0.9 V (``ripple_low``) and 3 LSB
   above the coarse threshold at −0.375 V (``ripple_edge``), at ss, 1.08 V,
   −40 and 85 °C, spread the six codes over 2 and 1 LSB. The two
   conversions whose supply edge came about 9 ns before the top switch
   opened were off, and the top plates were released 0.6 to 1.0 mV apart instead
   of 0. The sampling gates and the PMOS wells sat at VDD, so a supply edge
   coupled into the input and bottom-plate nodes, and how much depends on
   the input level (the NMOS channel is strongly on at 0.05 V and off at
   0.95 V). The input side settles within a nanosecond or two, but the top
   plates are held through the top switch with a time constant of about
   6 ns at ss, −40 °C, and keep part of the difference. A top switch four
   times wider halved the error (spread 1 LSB at −0.9 V). The sampling
   drivers and the switches' wells now run from vref, and the top plates
   are released 0.02 mV apart, with every code equal at both inputs and
   both temperatures. The lower gate drive (1.0 V instead of VDD) raised
   the switch's R·Cu variation at ss, −40 °C to 0.143 ns against the
   0.1 ns budget, so the switch was widened from 12/28 to 20/36 µm
   (0.086 ns, now the same at any VDD) and its driver by half. Runs:
   ``signoff sim`` of the ripple decks and the switch sweep, extracted
   comparator, other cells from their schematics. When the switch was
   drawn with two and four fingers instead of four and eight, the wider
   fingers' lower threshold brought the variation to 0.069 ns (switch
   sweep, ss, −40 °C, schematic and extracted alike). The switch is now
   drawn with one NMOS finger of 20 µm beside two PMOS fingers of 18 µm,
   three extracted transistors instead of six, which takes about 16 % off
   every run of the whole converter (the first 3.6 µs of a ripple run at
   ss, −40 °C: 200 CPU s against 239 s, both started together). The
   variation is 0.076 ns (switch sweep on the extraction, ss, −40 °C,
   1.08 V).

Settling measure caught the next edge
   A ``cross=last`` measure in the DAC settling bench picked up the next
   sampling edge. The measure is bounded with ``from`` and ``to``.

Shared driver enable
   The first DAC had a tri-state inverter of four devices per unit. The whole
   converter then cost about 58 CPU seconds per simulated microsecond at
   typical, most of it in devices that sit still. The sixteen units of a
   side now share one enable PMOS and one enable NMOS for all pull-ups and
   pull-downs, which took 60 devices out and brought the same dc run to
   48 s/µs with the same six codes. During sampling the shared node ties
   together the bottom plates whose data device is on, but they are all at
   the input then. The enable devices' size is set by the held plates'
   leakage (next entry).

Held plates leaked at the range ends
   At ff, 85 °C a conversion whose input crossed to the other end of full
   scale during its decisions came out up to 4 LSB off (ends bench, every
   analog cell extracted). The off NMOS of a sampling switch has its gate
   at 0 V, and near either end one of its terminals sits within millivolts
   of 0 V as well: the input, or a plate held at vrefn. Each switch then leaks about 0.6 µA into its held plate.
   The drivers held the plates through 1 µm unit PMOS and 0.5 µm unit
   NMOS, and the sum of sixteen plates ran through one 4 µm enable PMOS and
   one 2 µm enable NMOS, so the held plates moved by up to 5 mV once the
   input had crossed. A shorter NMOS leaks less, because its threshold is
   higher (30 instead of 210 nA per 10 µm at L = 0.13 and 0.4 µm, ff,
   85 °C), but at ss, −40 °C it hardly conducts at mid-rail, and at L =
   0.15 µm it raised the switch's R·Cu spread from 0.076 to 0.33 ns, so the
   switch was kept (operating-point and dc sweeps of the kit's devices, not
   of the drawn cell). The unit devices are now 4 and 2 µm and the enable
   devices 48 and 24 µm, drawn as six columns of 8 and 4 µm. The
   driver_hold bench loads all sixteen plates with their own off switches at
   the worst input and gives 0.79 mV at vref and 0.60 mV at vrefn at ff,
   against 7.19 and 3.93 mV before (``signoff sim`` of the drivers'
   configuration, extracted). With the drains three to four times
   larger, a supply edge 9 ns before the top plates opened moved one code
   of the ripple_edge bench at ss, −40 °C (spread 1 LSB, ``signoff sim``,
   every analog cell extracted), through the drains' junctions to the VDD
   well. Every PMOS of the drivers now sits on vref, wells included, and the
   enable inverters run from vref, so the drivers no longer touch VDD. The
   spread is 0 again, and the ends bench gives 0, 0 and 1 LSB at tt, ss and
   ff (CI run of commit 361bb69).

One gate driver a side
   Each sampling switch carried its own pair of inverters, 128 devices in
   the whole converter that all switch together from ``smp``. After the
   comparator was drawn the dc bench cost 560 CPU s at typical, and the
   converter benches no longer fitted the CI time. The sixteen switches of
   a side now share one ``sample_driver`` of sixteen times the width, with
   16 fF of estimated wiring on each gate line. With the same dc deck at
   typical the run fell to 420 CPU s with the same six codes, the same
   settling figures and 0.1 µW more power, and the gate charge per cell
   fell from 65 to 63 fF. Along a drawn line the switches of a side would
   open up to a few tens of picoseconds apart, which does not matter
   because the top plate opens first.

Comparator
----------

Tail out of saturation with a PMOS input pair
   With a 0.55 V input common mode at ss, −40 °C, 1.055 V, the source of a
   PMOS pair sat about 40 mV below the supply. The preamplifier now has an
   NMOS pair in weak inversion, and the latch has a clocked PMOS input pair.

Slow decision at ss
   The first latch took 5.9 ns for 1 mV at ss. A larger latch overdrive and
   smaller trim units brought it to about 2.3 ns.

Trim three times stronger at ff than at ss
   The bias resistor was rhigh, which moves by 2.2x over the corners. It is
   now rppd. The rest of the spread came from the latch pair's inversion
   level, so each preamplifier load is now a PMOS diode of the latch pair's
   own length (0.25 µm) in series with an rppd resistor. The spread fell
   from about 3x to 2.1 to 2.4x.

Latch offset followed the held decision
   A NOR output latch loaded the two latch nodes unequally depending on its
   state. Each latch node now drives an inverter, and the inverters set a
   NAND latch.

Upper trim bits weak at ff
   The trim capacitors' charge drooped the bit lines through minimum-size
   inverters, so the upper steps were not monotonic. The bit inverters are
   sized with the bit weight.

Trim step at ff still above 1 LSB
   Not fixed. The remaining spread of about 2.4x, most of it with
   temperature, leaves no capacitor size that gives both ±8 mV of range at
   ss and a step under 1 LSB at ff. The trim bench measures 1.12 LSB at ff,
   inside the specification's 2 LSB, but a plain successive search leaves up
   to one step of residue, so the trimmed offset can exceed ±1 LSB there
   (the 20-run mismatch set at ff reached −0.87 LSB). A
   bias current that falls when hot, or a trim whose strength does not
   follow the latch's inversion level, are the candidates.

   A first attempt shortened every trim capacitor from 0.5 µm to 0.35 µm,
   because the mismatch set at typical showed an untrimmed offset of only
   −1.3 to +4.2 mV, well inside the ±17 mV range. The trim bench at ff,
   85 °C, 1.32 V gave a largest step of 1.16 LSB instead of 1.24 LSB (both
   with the earlier 200 ps step limit of the trim bench) and a
   range of ±18.7 mV. The trip points show why the step hardly moved: steps
   that only turn bit 0 on measure about 0.8 mV while those that also turn
   bit 1 over measure up to 1.8 mV, so the largest step is set by the
   mismatch between the two lowest bits rather than by the unit size. The
   same netlist stopped with "timestep too small" on one trial at ss,
   −40 °C. The change was not kept.

   The bit-0 and bit-1 pattern belongs to those shortened capacitors only.
   With the kept 0.5 µm units the trim bench at ff (schematic, no mismatch)
   gives steps between 1.42 and 1.72 mV over all 31 transitions, the
   largest at the two ends of the code range where one latch node carries
   most of the capacitance, and the bench now prints the smallest step
   beside the largest. The residue, not the step, is what we mended (next
   two entries).

Trim residue on one side
   Over the 60 offset runs the trimmed offset lay between −0.87 and
   +0.03 LSB, with means of −0.2 to −0.4 LSB, and every code error in the
   dc and ripple benches was 0 or −1. A successive search keeps the last
   code whose trip point lies below zero, so it leaves a residue of up to
   one step, always on the same side. The search now runs half a step low:
   while ``cal_done`` is low, one extra trim unit sits on latch node b
   (half a step, because a code step moves one unit off one node and one
   onto the other), and after calibration that unit is off like its twin on
   node a. The search then ends within half a step of zero both ways. The
   20-run set at ff (offset bench, schematic) moved from −0.87 … +0.03 to
   −0.54 … +0.42 LSB.

Trim units sharing one mismatch draw
   In the first runs of the centred search one ff sample came out at
   −0.66 LSB (−0.95 mV) on code 15 while its untrimmed offset at code 16
   was +1.02 mV, a step of 2.0 mV where the trim bench gives 1.45 mV. Each
   trim bit was one instance with m = 16, 8, 4 or 2, and copies made with m
   share one mismatch draw, so the whole of bit 4 moved with the spread of
   a single 0.15 × 0.5 µm device and the code 15 to 16 carry took all of
   it. Every unit is now its own instance (xschem instance arrays), as the
   drawn units are, and that sample's step fell to 1.5 mV.

Power-down leaves the tail's leakage
   With ``pd`` high a PMOS switch (4/0.13 µm) cuts the bias resistor off
   vref and a small NMOS pulls the mirror's gate to vss. What the comparator
   still draws is the leakage of the long, low-threshold tail (16/2 µm) with
   its gate at vss: 7.3 nA at tt, 2.1 nA at ss, −40 °C and 204 nA at ff,
   85 °C (comparator_pd bench, extracted). A switch in the tail's path would
   stop it, but the tail has only about 60 mV of headroom at ss, −40 °C, so
   the ff figure is reported and not bound. The switch costs 0.4 % of the
   bias current. It moved the decision time by at most 0.012 ns and left the
   ff trim step at 0.912 LSB.

Layout
------

Device pins read from a missing label
   ``goto`` on a label that a generated device does not have raises no
   error and leaves the box where it was, so the script wired to false pin
   positions. The script sets a sentinel box first and queries only the
   labels that exist.

Flipped devices off by one width
   ``getcell`` with a horizontal flip anchors the child's corner before the
   flip. The script passes the left edge plus the width for flipped
   devices.

Generated small devices fail the kit's deck
   The kit's Magic generator puts the gate and diffusion pads of
   0.13 µm devices of 0.6 µm width or less too close together (M1.b,
   M2.b, V1.b), and narrow diffusion pads fall under the Metal1 area
   (M1.d). The script passes ``gate_to_polycont 0.37`` and grows the
   diffusion pads away from the gate.

Via end caps and metal areas
   Stacked vias gave M2.d, M3.d, M2.c1, M3.c1, V1.c1 and V3.c1 errors.
   PMOS gates and resistor ends now reach Metal4 through a short Metal2
   stub with pads 0.05 µm past each via, and every track is at least
   0.8 µm long.

EXTBlock spacing
   EXTBlock drawn over each resistor segment broke EXTB.b. The build adds
   one shape over each resistor array.

Latch clock coupled to one latch node
   The first extraction resolved 1 mV in 9.9 ns at ss, −40 °C and failed
   at 1.055 V, and a rearranged one decided with the wrong sign. Long
   parallel Metal3 tracks coupled the latch clock ``lclkb`` to one latch
   node only (7.7 fF to ``da``, none to ``db``), and ``xa``/``xb`` ran
   60 µm to the output latch. The ``xa``/``xb`` inverters now sit beside
   the latch, ``da`` and ``db`` share one mirrored track row with a vdd
   row below as a shield, a bare vss row shields ``xa``/``xb``, the b-side
   trunks mirror the a side, and the clocks get their tracks last, away
   from the latch nodes. The extracted comparator resolved in 4.9 ns.

Wires over the resistors
   A net whose only NMOS-side pin was a resistor end got its trunk beside
   the resistors, and its track ran over them. Trunks now prefer
   transistor pins.

Trim diluted by the latch wiring
   With the comparator extracted, the trim bench gave a largest step of
   0.49 LSB at ff and a range of only −5.0 to +4.4 mV at ss, against
   1.12 LSB and ±9.7 mV on the schematic. The wiring adds about 22 fF to
   each of ``da`` and ``db``, as much again as the whole trim bank, so
   every trim unit moves the trip point half as far. The trim units are
   now 1 µm long instead of 0.5 µm. A first step to 0.8 µm gave −6.9 to
   +6.3 mV at ss, short of the ±8 mV that the untrimmed spread wants.

Preamplifier too slow against its extracted wiring
   On the extracted comparator the lag of the first fine step at the
   preamplifier output reached 2.2, 2.9 and 1.8 LSB at tt, ss and ff (dc
   bench), against 0.05 LSB on the schematic, and the recovery bench at
   ss, −40 °C, 1.055 V decided two of its four quarter-LSB residues wrong
   after a full-scale run of coarse decisions. The outputs ``op`` and
   ``on`` carry 38 and 45 fF of wiring on the way to the latch, and with
   loads of about 115 kΩ they settled with a time constant of 6 to 8 ns,
   unequally on the two sides. The tail now carries four times the current
   (M2 four times M1), the load resistors are a quarter as long and the
   load diodes four times as wide, so the gain and the output common mode
   stay where they were while the outputs settle four times faster. The
   lag fell to 0.011 to 0.015 LSB, the recovery bench decides all four
   cases right with 0.035 LSB of memory, and the converter's power at tt
   rose from 17 to 35 µW.

Trim retuned twice
   The faster preamplifier has a little less gain, so the trim grew
   stronger against the input: with 1 µm units the largest step at ff
   became 1.07 LSB and the range at ss ±10.4 mV. The units are now 0.8 µm
   long, which gives 0.96 LSB at ff and −9.7 to +9.1 mV at ss (trim bench,
   extracted).

Preamplifier outputs unmatched
   The comparator's extraction put 35.8 fF on ``op`` and 41.7 fF on ``on``,
   and 9.8 against 7.4 fF on the inputs. First-fit track assignment had
   put the two outputs in different rows with different neighbours
   (``on`` beside a full-width supply row over its whole length, ``op``
   beside a trim node), and with tracks of different lengths. Each track of
   a matched pair now takes the span of both pins of that channel, on a new
   row of its own between full-width supply rows. Outputs are 47.4 and
   46.7 fF, inputs 10.1 and 10.0 fF, with 0.8 fF between the outputs
   (``signoff extract`` of the comparator). The decision for 1 mV at ss,
   85 °C went from 4.58 to 4.70 ns and the cell from 8005 to 8669 µm²
   (``signoff run`` of the comparator's own configuration).

Generator widths are per finger
   The first LVS of the DAC drivers failed on the shared enable devices,
   drawn at twice their width. The kit generator's ``w`` is the width of
   one finger, while the schematic's ``w`` with ``ng=2`` is the total. The
   script now divides the total width by the finger count.

Fine drivers measured on an edge they never see
   The first driver settling bench reported a smallest step of 6 nV. The
   fine drivers go straight to vref and vrefn and are not gated by
   ``drv_en``, so their plates do not move at the enable edge. They are
   now measured on their own control edges, and the bench prints the
   smallest step, so a plate that fails to move shows up.

Fine span moved between corners
   The first drawn array had 0.6 µm Metal5 rims and full contacts on every
   plate, and the fine section's span against a unit came out +0.42,
   +0.54 and +0.69 % at ss, tt and ff. The kit's MIM corners scale only
   the area term (±10 %), while the perimeter term and the wiring fringe
   stay fixed, and the fine plates carry a larger fixed share (3.9 %) than
   a unit (2.6 %). The fine plates now have narrow contact strips and the
   units a 0.9 µm rim, which cut the spread to 0.10 %, and the fine plates
   were then sized on the extraction, each to its own weight, because with
   only the sum right the Cu plate was 0.22 fF low and left a DNL step of
   −0.2 LSB in the middle of every unit. The span is now −0.05 to +0.05 %
   at the three corners (``signoff run`` of the array's configuration).
   The wider rim set the pitch to 8.85 µm instead of about 8.2, so the
   dummies are 4.5 µm deep to keep one side under 3,500 µm².

INL sawtooth not from the fine span (open)
   The review read the model's INL sawtooth of about 0.3 LSB a unit as a
   fine span 0.5 % too large. The schematic array's span was +0.015 %
   (the model's own ac run of the array at tt), and with those
   capacitances the nominal model (no mismatch, no noise) has 0.03 LSB of
   INL, so the span was not the cause. On the extracted array the span is
   right to 0.05 %, but the nominal INL is 0.15 LSB. The Cu/32 plate at the
   kit's minimum MIM size extracts 2.38 fF against 2.22 fF, which alone
   gives 0.13 LSB, and the other fine plates, sized to keep the span right,
   give the rest (the model with the extracted tt capacitances, one plate
   at a time set to its ideal value). The worst of 20 mismatch draws then
   shows 0.55 to 0.59 LSB. A unit of about 76 fF would let Cu/32 be drawn
   at its weight. That is not done.

Units next to the fine links
   The six units that the fine plates' top links touch carry about
   0.15 fF more than the others. The first placement put them at the first
   six steps of the upward search, which bowed the INL. They are now the
   pairs 2-3, 8-9 and 12-13, which are switched symmetrically.

Array substrate floated
   The first extraction of the array had a floating substrate node.
   Substrate taps in the four corners tie it to vss.

Schematic array read in place of the extraction
   While the DAC drivers still lived in the ``cdac`` schematic, its netlist
   carried its own copy of ``cdac_array``, and ngspice kept the first
   definition ("redefinition of .subckt cdac_array, ignored"), so the dc
   and ripple benches simulated the schematic array although the
   configuration named its layout. With ``cdac`` now hand-written SPICE
   that only joins the two leaf cells, every bench takes the extraction.
Well tap at the switch cell's sides
   The sampling switch's well tap first ran the whole 8.2 µm of the cell
   so that abutted cells would join it, and the kit's deck asks for
   0.24 µm of NWell around a tap (NW.e). The tap now stops 0.3 µm short of
   each side. The vdd rail on Metal1 and the NWell still run through, so
   sixteen cells joined side by side share them.

Last finger of the driver's PMOS left floating
   The kit's generator labels every diffusion strip but the last, and the
   script first placed the last one by mirroring the first about the
   centre it had asked for. The driver's eight-finger PMOS does not sit on
   that centre, so the supply wire of the last strip landed on the strip
   before it and LVS found four PMOS devices where the schematic has two.
   The last strip is now the mirror image of the one before it about the
   last gate.

Via end caps in the switch cells
   The Metal2 stubs to the driver's input vias ended 0.03 µm past the via,
   and the Metal3 riser to the top switch's gate was as wide as its via
   (M2.c1, M3.c1). Stubs now end 0.05 µm past their vias and the riser is
   0.26 µm wide.

Top-plate step below the unit check
   The half-size dummies take back nearly all of the switch's charge: on
   the extracted top switches the common-mode step 20 ns after opening is
   12 to 26 µV at the three corners (top_open bench), so sign-off took the
   figure for one printed without its unit. The bench lists it under
   ``as_printed`` and prints beside it the peak within the gate delay
   before the dummies turn on, 0.7 to 1.8 mV.

Converter ran twice as long with the extracted switches
   Magic extracts every finger as a transistor of its own, so with the
   first drawn switches and drivers (four and eight fingers in each
   switch, twelve and six in each driver inverter) the two sides held 384
   sampling transistors instead of 64 and 72 driver transistors instead of
   8, about twice the converter's transistors in all. The dc bench at
   typical took 669 CPU s against 307 CPU s with the schematic cells, and
   the ripple bench about 500 CPU s a run, which would have taken CI past
   30 minutes. The extraction also gives the whole area of a diffusion
   strip shared by two fingers to both of them (11.7 µm² of PMOS drain and
   source area in the first switch where the layout has 7.0 µm²). The
   switch is now drawn with two and four fingers and the driver's
   inverters with two each, which leaves six and eight transistors a cell
   (192 and 16 in the converter) and needs no change to how the converter
   is judged. The switch cell grew from 8.2 × 10.9 to 8.2 × 23.4 µm.
   It is now drawn with one NMOS finger beside two PMOS fingers, three
   transistors in 8.2 × 22.7 µm (96 in the converter).

Lone gate pad under the Metal1 area rule
   Drawn with one NMOS finger, the switch's ngate pad had only 0.36 µm of
   Metal1 around its single contact, 0.076 µm² against the 0.09 µm² of rule
   M1.d. A lone pad now gets 0.5 µm of Metal1.

Switch's NMOS beyond the reach of its substrate tap
   The switch's single 20 µm NMOS finger stands on the substrate tap at
   the cell's foot, and its top 1 µm lay more than the 20 µm from a
   substrate tie that the latch-up rule LU.b allows. The kit's deck flags
   only an N+ diffusion with no part within that reach, so sign-off's DRC
   passed the cell. A second tie now runs up the NMOS's free side from the
   tap to the top of the diffusion, with Metal1 over it joined to the vss
   rail, and the cell keeps its 8.2 × 22.7 µm outline.

Model
-----

Comparator noise read as a variance
   The first model runs gave an input-referred comparator noise of 6.4 mV,
   forty times the kT/C of the preamplifier's output nodes. ngspice's
   ``onoise_total`` is already the rms of the integrated output noise, and
   the block run took its square root once more. It now divides
   ``onoise_total`` by the preamplifier's gain directly, which gives 0.17 mV
   at typical (block run on the extracted comparator while designing). At the output, a trapezoid sum over the noise density printed
   at two points a decade gave 0.82 mV rms against ngspice's 0.72 mV.

Gmin stepping read as a failure
   The first model run at ss, −40 °C stopped in the fourth mismatch draw of
   the comparator on "singular matrix" at one latch node. ngspice prints it
   as a warning and then finds the operating point by gmin stepping, so the
   trial was good. The block runs now stop only on errors, aborted
   analyses and "timestep too small".

dc bench needs the corner's header for its model
   The model's agreement with the transistors needs the DAC's capacitances
   and the comparator's trip point at the trim code that the transistor run
   found, both simulated at the corner of the run. A deck bench's post
   script gets no corner header to include (its ``SIGNOFF_HEADER`` names a
   file that is not written), so the dc bench is now a command bench. It
   runs the same deck, then the two block runs, and prints the deck's
   figures, ``model_lsb`` and the energy figures. The mismatch sweep outside
   CI still runs the deck with its post script. The first command run
   stopped when d_cosim could not open ``$ROOT/build/ctrl/sar_ctrl_cosim.so``,
   because signoff fills in ``$ROOT`` in a deck and its included files, and
   the command had written the deck as it was. The command now inlines the
   deck's ``$ROOT`` includes and fills in ``$ROOT`` itself.

Comparator bias read with the output latch midway
   The noise deck's operating point left the comparator's output latch
   midway with equal inputs, and its crowbar current put the bias at 97 µA
   from VDD at ff against 19 µA at tt, so the first model run printed a
   request energy of 174 pJ at ff. The deck now sets the latch with a
   nodeset, as the trip deck does, and the ff figure is 22.4 µA. Noise, gain
   and SNDR did not move.

Benches and simulator
---------------------

Operating point stalls with the whole converter
   With the comparator in place, ngspice's operating point went through
   gmin and source stepping twice and had not finished after ten minutes.
   The converter and offset benches now start the transient with ``uic``
   from all nodes at zero; the reset and the eight-cycle settling wait that
   precede calibration cover the start-up.

Looser tolerance stops the transient
   With ``reltol=1e-3`` the whole converter stopped with "timestep too
   small" at 0.83 µs. The benches keep ``reltol=1e-4`` with the gear method
   and cap the step at 5 ns instead of 1 ns, which cut the CPU time by a
   quarter with the same codes.

Comparison read as a redirect
   In an ngspice ``let``, ``>`` is taken as an output redirect, so the trim
   code read by the offset bench came out empty. Comparisons in ``let`` use
   ``gt``; an ``if`` condition takes ``>`` as expected.

Ripple phase read from a stale edge
   The ripple bench first measured the phase at each sampling instant from
   the last rising edge of the supply, which can lie before the frame start
   where the phase steps. It now uses the next rising edge, and the six
   phases come out a sixth of a period apart.

Planted trim fault voided instead of caught
   Under signoff the trim bench with the planted trim fault stopped with
   "timestep too small" on one trial at typical, 1.9 ns after the latch
   edge, so the run counted as an error and not as a catch. The same deck
   run by hand finished. The trials sit close to the trip point, where the
   latch regenerates from almost nothing. Each trial now caps the step at
   100 ps; the faulted run then fails cleanly at typical and the healthy
   trim steps moved by under 0.15 LSB (0.76, 0.42 and 1.12 LSB at tt, ss
   and ff). A planted fault on the comparator bench's sign was added
   beside it, and the comparator bench lists the measures that a wrong sign
   leaves empty, so that such a run prints its failing value instead of
   being voided.

First frame one frame late in the benches
   The benches first placed the first conversion 44 clock cycles after
   reset release, while the controller starts it after 24 (two cycles of
   reset synchroniser, eight of settling and fifteen comparisons). The dc
   bench then converted the first input twice and never the last. The
   frame start is now the release edge plus 24 cycles, and the dc bench
   reads the input it pairs with each code at the sampling instant, so a
   misplaced frame shows as a wrong input rather than a wrong code.

Rows over every corner need the schematic view
   The first whole ``signoff run`` stopped every row without its own corner
   list with "sample_switch has no schematic", because kind models looks up
   a cell's schematic for rows that must hold after extraction. The
   library names the xschem netlists as both its netlist and its
   schematic.

``make sim`` stopped on an unmet row
   ``signoff sim`` exits non-zero while any row of the bench is unmet, and
   the dc bench's model_lsb row has no model yet, so the main job stopped
   before printing the codes. The target now ignores that status and fails
   only when the bench printed no conversion or no ``error_lsb``.

A frame without a fine move passed quietly
   The frame measurements returned a coarse count of −1 and an empty
   settling figure for a conversion with no fine move, which a largest-value
   figure could hide. Such a record, or a fine move with no latch edge after
   it or no step on the top plates, now raises an error, and the bench run
   fails.

Offset bench too slow for 60 runs
   The offset bench ran the controller's conversion frames after
   calibration and spent most of each frame idle, about 106 CPU s a run on
   the schematic and 150 to 210 s on the extracted comparator. After
   ``cal_done`` the bench now drives the top switches and the comparator
   enable itself, through 1 kΩ with real edges, samples once and decides on
   every cycle, with windows sized to the figure (±2 LSB trimmed, ±10 mV
   untrimmed) that widen if a trip point falls outside. The trim search is
   still the controller's own from reset. On five extracted samples the
   figures stayed within 0.02 LSB and the cost fell by 12 to 33 %, short
   of the hoped-for half: the reset and the search are a third of the
   cost, and each decision costs about 200 time points at the latch edges.

Steps the offset bench could not take
   On that version of the bench a looser time-step control (``xtrtol=7``)
   flipped one trim code and moved trip points by up to 0.12 LSB, so the
   default stayed (the entry on the controller's time-step control below
   says why it changed). Resampling
   the plates for the ±25 mV common-mode figures left them 0.7 to 1.1 mV
   off, so the common mode now moves by an equal step on both low
   references. With the extracted comparator the first decision after a
   25 mV common-mode step or a trim code change came out wrong, so the
   bench idles two cycles before deciding again.

Timestep too small at the hand-over of the offset bench
   In the first whole run with the reworked offset bench, two of the 60
   runs (tt sample 10, ff sample 19) stopped with "timestep too small" at
   1.4504 µs, the end of the trim search. The bench's own enable and top
   switch drive took over from the controller's through a behavioural
   source that jumped at the midpoint of ``cal_done``, a step of the full
   supply in zero time on the comparator enable. The hand-over now follows
   the 100 ps edge of ``cal_done``, and both samples ran through when their
   decks were rerun by hand (trimmed −0.09 and −0.07 LSB).

Comparator bench held half a step off balance
   The comparator bench holds trim code 16, where node a carries 16 units
   and node b 15. At the fast crossings on the schematic that half step
   put the trip point at +1.03 mV (ff, 1.08 V, 85 °C) and +1.28 mV (ff,
   wcs, 1.32 V, 85 °C), so a 1 mV input never changed the decision and
   the bench printed 1000. The bench now holds ``cal_done`` low, so the
   search unit balances code 16 with 16 units on each node, and the
   figure is the decision time about the comparator's own trip point.

Two sweeps started together lost the GDS
   ``make crossings`` and ``make mismatch`` started five seconds apart
   both redrew the comparator, and the second deleted the GDS while the
   first read it, so the first stopped. The targets are run one after the
   other, as the page on corner crossings and mismatch says, and the GDS
   is now redrawn only when its script changes.

Sweeps mixed two circuits
   The first mismatch sweeps ran while the trim bank and the preamplifier
   were being changed, and each run read the netlists as it started, so
   one sweep held samples of three circuits. Those sweeps were discarded,
   and both targets now copy the netlists at their start and simulate the
   copy.

Sweep summary read figures from aborted runs
   ngspice prints the deck's figures even after a "timestep too small" in
   one of its trials, and the first summary took them as valid. signoff
   voids such runs, and the summary then marked them ``RUN FAILED`` while
   still printing the rest of the table. The summary judged figures that
   signoff judges, so it was removed later, and both sweeps now print
   signoff's own table and exit with its status.

Timestep too small in a first latch decision
   With the drawn array and switches, one of the 20 offset runs at tt
   (sample 9) stopped with "timestep too small" 2.2 ns after the first
   latch edge that the bench drives itself. The same deck ran through
   without ``xtrtol=7`` (123 CPU s instead of about 70), with ``xtrtol`` at
   5 or 3, or with ``abstol=1e-13``, each with the same trimmed offset
   (−0.130 LSB). The offset deck now sets ``abstol=1e-13`` for itself,
   which was the fastest (64 CPU s), and all 60 runs of the three corners
   finished (``signoff sim`` of the offset bench, trimmed −0.55 to
   +0.50 LSB, 4,229 CPU s).

Array rows without their reason
   The array's rows first carried a reason saying the array has no supply,
   which read as a stray remark and was taken out. signoff then stopped
   every row of the array's configuration, because its ac deck never uses
   ``{vdd}`` and a row on such a deck must say so in its reason. The
   reasons are back.

Offset bench still two thirds of CI
   With the extracted comparator the 60 offset runs still cost about
   140 CPU s each, and CI took 40 minutes on an idle machine. A run with
   ``rusage`` showed 142 of its 160 s in device evaluation, nearly half of it
   in the two DACs' 100 drivers, which only hold the bottom plates in this
   bench. The DAC's capacitors are now their own cell, ``cdac_array``, and
   the offset and trim benches load the comparator with the two arrays,
   their bottom plates held through 1 kΩ. The controller's clock also stops
   once ``cal_done`` is high, because its conversion frames drive nothing in
   this bench and cost a fifth of the run. One run at typical fell from 161
   to 66 CPU s and the trim bench from 308 to 190 s. The mismatch draws of
   the comparator changed with the netlist, so the 60 samples are a new
   set.

Capacitor array not found by the offset bench
   The first offset runs with ``cdac_array`` stopped with "unknown subckt".
   signoff gives a deck only the listed cells that it instantiates, and the
   array was only carried inside the DAC's netlist. The array is now a cell
   of the library list too, and the converter benches still read it from
   the DAC's netlist.

Controller devices cut the time-step control
   ngspice lowers the truncation-error tolerance ``trtol`` from 7 to 1 as
   soon as a deck holds XSPICE devices, which here are the controller and
   its bridges, so the dc, ripple and offset benches took about 1.7 times
   the time points of a plain analog deck. The comparator and trim benches,
   which have no controller, always ran at 7. Sign-off now sets
   ``xtrtol=7``. Against ``xtrtol=1`` on the same netlists, the dc bench at
   typical gave the same six codes with settling figures within 0.003 LSB,
   the ripple bench at ss, −40 °C the same six codes, and eight offset
   samples at ff the same trim code in seven with every trip point within
   0.033 LSB, which is one step of the bench's bisection. In the eighth the
   search sat on a tie between codes 16 and 17 and ended one code apart
   (−0.52 against +0.47 LSB). The runs took 31 to 40 % less time.

Skipped offset frames still measured
   When the common-mode frames moved to a deck of their own, the first
   offset_cm run stopped on "argument out of range for divide": the bench
   still read trip points for the frames it had skipped, whose times were
   zero. The deck now marks the frames it runs once and reads only those.

Tracked frames in the dc bench
   The six DC inputs with offset tracking on are converted in the dc bench's
   own run, after the specification's six frames, because the start-up
   search is a fifth of a short run and the dc runs are the first that CI
   starts. Tracking is switched on after a seventh frame of the specification's
   kind. When the vote frames followed the sixth conversion at once, its
   energy from vref rose from 5.2 to 6.1 pJ at typical, because the bench
   reads each frame up to the next one's sampling and a vote frame drives the
   plates back to the starting pattern there.

A third planted fault halved the cores of the DAC fault
   signoff runs the planted faults of a configuration side by side and
   shares the cores among them. With the tracking fault as the third in the
   converter's configuration, the small-unit fault ran with two cores
   instead of four (``-j 2`` on its command line), so its three model runs,
   about 200 s each, went in two rounds: 377 s in the sixth CI run against
   206 s in the seventh, with the machine's other cores idle. The fault now
   fails a row of the array bench, whose run takes about 20 s at a corner
   (the arrays' ac run on their extraction, then a slow ramp through the
   model with an ideal comparator). The model's SNDR still falls with it.

Decision times held to 20 ps steps
   The comparator bench stepped at most 20 ps through its whole 150 ns, and
   took 82 CPU s at ss, −40 °C. With steps of at most 50 ps it took 37 s,
   and the decision time came out 4.456 against 4.458 ns (4.673 against
   4.676 ns at 1.055 V). With 200 ps steps it took 16 s, but the decision
   time fell to 4.397 ns, because the output crossing was interpolated over
   too long a step, so the bench keeps 50 ps.

Larger steps moved the trim and power-down figures
   With at most 1 ns steps instead of 100 ps in each decision of the trim
   bench, a tt run took 237 against 262 CPU s, but trip points moved by one
   step of the bisection and the largest trim step came out 0.635 against
   0.656 LSB. With at most 5 ns steps instead of 1 ns in the comparator's
   power-down bench, the run took 75 against 103 CPU s, but the powered-down
   current at tt came out 7.85 against 7.31 nA, because the clock's charge
   spikes are averaged over too few points. Both benches keep their steps.
