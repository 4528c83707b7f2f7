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
   The wrapper now drives three 22-bit vectors. Verilator keeps ports of equal
   width in declaration order, and ``mk/ctrl.mk`` checks the generated order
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

Settling measure caught the next edge
   A ``cross=last`` measure in the DAC settling bench picked up the next
   sampling edge. The measure is bounded with ``from`` and ``to``.
