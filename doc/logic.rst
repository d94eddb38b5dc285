Logic and latch drivers
=======================

The logic registers the input code, decodes its four MSBs into a row and
column thermometer code, and selects each unary cell with a gate local to its
site. It is synthesisable SystemVerilog in ``rtl/``. The top module
``yerix_logic`` contains the input register, one ``rowcol_decoder`` and 16
instances of ``cell_logic``, one for each site of the 4 by 4 matrix. Every
cell's bit is captured by its own latch driver (``cells/latchdrv.spice``) on
the falling CLK edge, and the clock reaches the 19 latch drivers through the
clock buffer (``cells/clkbuf.spice``).

Ports
-----

============  =========  ====================================================
Port          Direction  Function
============  =========  ====================================================
CLK           input      Sample clock, 200 MHz. The register takes D on the
                         rising edge.
RST_N         input      Asynchronous reset, active low. Sets the register to
                         code 128.
D[7:0]        input      Input code, offset binary. Code 0 steers all current
                         to OUTN and code 255 all to OUTP.
ON[14:0]      output     Select of the unary cell at physical unary site i.
                         High steers the cell to OUTP.
BIN[3:0]      output     Registered D[3:0], for the binary cells of 1, 2, 4
                         and 8 units.
============  =========  ====================================================

The 15 unary sites are numbered row-major over the physical matrix, skipping
the binary site at row 2, column 1. ON[8] is therefore the site at row 2,
column 0 and ON[9] the site at row 2, column 2.

Decoding
--------

The unary value is T = D[7:4]. Writing T = 4a + b, the logical rows below a
are fully on and logical row a has its first b columns on.
``rowcol_decoder`` makes three signals in each physical row or column:
row full, row partial and column on. A cell is on when its row is full, or
when its row is the partial one and its column is on. Logical site (3, 3) is
never on, and the four binary cells sit there.

The table below is the physical matrix. Each entry is the code T at which the
cell turns on (B is the binary site). Logical rows 0 to 3 are placed on
physical rows 1, 3, 0 and 2, and logical columns 0 to 3 on physical columns 2,
0, 3 and 1. The table lives in ``yerix_logic`` as the localparams
``ROW_ORDER`` and ``COLUMN_ORDER``.

===  ========  ========  ========  ========
Row  Column 0  Column 1  Column 2  Column 3
===  ========  ========  ========  ========
0    10        12        9         11
1    2         4         1         3
2    14        B         13        15
3    6         8         5         7
===  ========  ========  ========  ========

Each step of the order alternates sides of the matrix centre, in rows and in
columns, so that the error of a gradient is taken back before it can build
up. The table below gives the largest end-point error along the code, over
T = 0 to 15, for a gradient across the matrix. The unit is g times the current
of one unary cell, where g is the relative change of a cell's current per site
pitch (linear) or per square site pitch from the centre (quadratic). For
g = 0.1 %, one unit is 0.016 LSB.

==========================  =========  ===========
Gradient                    Row-major  Interleaved
==========================  =========  ===========
Linear, along a row         1.80       1.47
Linear, along a column      7.20       4.27
Linear, diagonal            5.52       2.83
Linear, worst direction     7.24       4.27
Quadratic, saddle (x y)     3.30       1.60
Quadratic, radial           4.67       4.67
==========================  =========  ===========

The interleaved order cuts the linear error by 1.7 to 2 and the saddle error
by 2. A radial gradient is not reduced, because the first full row already
carries four cells at one distance from the centre, so no order of whole rows
gets below about 4 units. The common-centroid layout of the array, with every
cell split over four quadrants, is what removes that part.

Timing
------

=====================================================  =================
Event                                                  Time
=====================================================  =================
Input register takes D                                 rising CLK edge
ON and BIN settled                                     2.0 ns after it
Latch drivers capture                                  falling CLK edge
GP and GN of all 19 cells cross, from the CLK pin      0.31 ns (tt)
Delay match of weights 1 and 16                        5.5 ps (tt)
=====================================================  =================

All 19 cells therefore switch together, 2.5 ns after the register. The
master is slow on purpose and its output settles within about 0.5 ns, so a
latch driver needs its D settled about 0.5 ns before the falling edge. That
uses the whole 0.5 ns that the logic's 2.0 ns budget leaves. The setup time
of the new master has not been measured at ss_hot yet, and stands in the
pending list. The latch drivers hold their outputs while the decoder changes,
so a decoder glitch never reaches a switch.

Reset
-----

RST_N low sets the register to code 128 at once. The latch drivers have no
reset device, because one would skew GP against GN, and take code 128 on the
next falling CLK edge. The clock must therefore run during reset. Two CLK
cycles with RST_N low give code 128 at the output. Before the first falling
edge the output holds whatever state the latches took at power-up.

Latch driver
------------

``latchdrv D CLK GP GN VDDD VSSD VDDA VSSA weight=W`` is a master-slave latch
of 30 devices. The master is transparent while CLK is high, and the slave while
CLK is low, so the driver captures D on the falling edge. D = 1 steers the cell
to OUTP, with GP low and GN high. The latches and the pad stage run on VDDD and
VSSD; the output stage runs on VDDA and VSSA, so both outputs swing from VSSA
to VDDA, the rails of the array that the switches sit in. The slave's levels
on VDDD drive the output stage directly, which switches cleanly with VDDA up
to 0.24 V above or below VDDD (``latchdrv`` bench and ``make crossings``).

The master is a clocked inverter with its clock devices next to its output,
an inverter for the complement and a long, weak keeper. It is small and slow
on purpose, because all 19 masters follow the next code at once while the
slaves hold, and their supply current disturbs the held output.

The slave's clocked devices sit next to its outputs SP and SN, and a full
cross-coupled keeper pair holds both levels. A master that follows the next
code therefore reaches only the slave's inner stack nodes. The slave's PMOS
side opens on CLK and its NMOS side one weak inverter later, so the falling
output edge leads the rising one, GP and GN cross near VSSD, and both PMOS
switches are on while they cross.

The slave drives the output stage directly. The output stage scales with
W + 2, because the 15 fF gate wire is about two weights of switch gate, and a
pad stage of 17 - W keeps the slave's load, and so the delay, the same at every
weight.

``benches/latchdrv.sp`` drives weights 1 and 16 into their switch pairs with
the load of the top level: refgen and biasgen with their wire estimates,
csunit stacks on node C, the clock buffer with idle drivers on CLKD, the gate
wires, the output bus and the loads cell. Delay is from the falling CLKD edge
to the crossing of GP and GN. Edges are 10 to 90 %. At tt (schematic) it
reads:

==================================  ======
Figure                              tt
==================================  ======
Delay, weight 16 (ps)               227
Delay, weight 1 (ps)                232
Delay match (ps)                    5.5
CLK pin to crossing (ps)            314
Crossing, weight 16 (V)             0.022
Fall and rise, weight 16 (ps)       81 and 150
Lift of node C (mV)                 36
==================================  ======

The crossing corners of ``make crossings`` run the same bench; their figures
are in ``doc/crossings.txt``.

Kick cancellation
-----------------

Each switch's gate-drain overlap couples its gate edge into its output, and a
full-scale step first kicked the differential output about 0.4 V the wrong
way. ``swpair`` therefore carries two dummy devices of half the switch width,
with drain and source both on an output and the gate on the opposite side's
gate line (GN into OUTP, GP into OUTN). Their well is on node C and their VSG
is at most 0.21 V, so they never conduct. The wrong-way excursion is printed
by the step bench as ``excursion_mv`` and held to 200 mV by the project row
``kick``.

Clock buffer
------------

``clkbuf CLK CLKD VDDD VSSD`` is two inverters, so CLKD falls when CLK falls.
It drives the 19 latch drivers and about 100 fF of wire. In the digital path
run, CLKD has edges of 55 ps at tt and 87 ps at ss_hot, and follows the CLK
pin by 86 ps at tt and 133 ps at ss_hot.

Simulation with d_cosim
-----------------------

In ngspice the logic runs through d_cosim and Verilator. You build
``build/logic/yerix_cosim.so`` from ``rtl/`` with ``make logic``. The wrapper
``yerix_cosim`` has one input vector (CLK, RST_N, D[7:0]) and one output
vector (ON[14:0], BIN[3:0]), so the port order that Verilator chooses cannot
change the bit order.

Your deck includes ``benches/logic.inc`` and instantiates the subcircuit:

.. code-block:: spice

   .include $ROOT/benches/logic.inc
   Xlogic CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
   + ON14 ON13 ON12 ON11 ON10 ON9 ON8 ON7 ON6 ON5 ON4 ON3 ON2 ON1 ON0
   + BIN3 BIN2 BIN1 BIN0 VDDL 0 yerix_logic_cosim

The subcircuit loads ``$ROOT/build/logic/yerix_cosim.so``, so run the deck
through ``signoff``, which inlines the include, replaces ``$ROOT`` with the
project root and adds the PDK's ``sg13g2_buf_2``. That buffer drives each
output from VDDL, which must be a bench supply of its own at ``{vddd}``, so the
logic's power stays out of the analog figures. The input bridges switch at
half of ``{vddd}``. The d_cosim output delay of 1.0 ns and the
100 ps edges of the output bridges stand in for the clock-to-output and
decode time of the gates, which the synthesised logic must keep within 2.0 ns.

A run at tt of the logic, the buffers, the 19 latch drivers with their switch
pairs and the clock buffer, over nine clock cycles (codes 128 in reset, then
0, 128, 255, 127, 15, 16 and 240), gave every code exactly and took 73 s of
CPU time on one thread for 50 ns.

Testbench
---------

``benches/logic_tb.sv`` is a self-checking Icarus testbench around the
real-number model ``yerix_model``, which contains the RTL as ``logic_core``.
It clocks every code from 0 to 255 in order, then every code again in the
order 167 k + 89 (mod 256), so that most steps are large. Two cycles of
reset with CLK running follow, with the code 0 on D, and then codes 255, 127,
128, 0, 15, 16 and 240.

The reference is the table of turn-on codes in the decoding section, typed
into the testbench, and not the decoder. From it the testbench derives every
select that the RTL exposes, 2.0 ns after each rising edge:

================  =====================================================
Select            Expected
================  =====================================================
``site_on``       Site on when T is at least its entry (16 for B)
``ON``            ``site_on`` in row-major order without the binary site
``row_full``      T at least the largest entry of the row
``row_partial``   T from the smallest entry less one up to the largest
``column_on``     T mod 4 above the column's rank (its entry less one,
                  mod 4)
``BIN``           D[3:0] of the registered code
================  =====================================================

Each check compares all bits of a group at once, so an X or Z counts as a
failure. When RST_N falls, the selects must show code 128 within 0.4 ns,
before the next rising edge. The differential output outp - outn, read
0.5 ns before each falling edge, must equal (2 c - 255) LSB within 0.01 LSB
for the code c registered one cycle earlier, with the model's ideal
parameter file ``tests/cases/model_ideal.txt``.

Reset test
----------

``benches/logic_reset_tb.sv`` drives ``yerix_logic`` alone. RST_N and D are
X for three cycles and D is random for three more, with CLK running. RST_N is
then asserted with D still X, and the 19 outputs are checked for X and Z
just after it falls and after each of two rising edges in reset. RST_N is
released and 20 random codes are clocked in, each checked after its edge.
The test counts every output bit that was X or Z at any check.

Both benches run from ``benches/logic_bench.py``, the command of the bench
``logic``, which prints ``failures`` and ``unknown_outputs``. A missing tool
or file, a compile error, a line that neither testbench prints, or a
missing summary line makes the command exit with an error. The run
``signoff sim signoff/yerix.toml logic --corner tt`` read:

==========================  ================================
Test                        Result
==========================  ================================
Testbench around the model  3697 checks, 0 failures
Reset test                  23 checks, 0 unknown output bits
CPU time of both            3.8 s
==========================  ================================

With the planted fault ``fault_logic``, which places two logical rows on
physical row 1, the testbench counted 2605 failures.

Flow
----

The stock OpenROAD flow takes ``yerix_logic`` to a routed layout on
sg13g2_stdcell. You run it with ``make flow`` (``flow/run.sh``), which
writes only under ``build/flow``. The design settings are in
``flow/config.mk``:

=========================  ===============================================
Setting                    Value
=========================  ===============================================
Front end                  slang
Corners                    slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Die and core               99 um square, core from 19.5 to 79.5 um
Placement density          0.5
Setup and hold margin      0.05 ns
=========================  ===============================================

The core must be about 60 um wide, because a narrower one leaves the stock
power grid no room for its TopMetal1 straps. A core margin of 17.5 um left
Metal3 spacing errors at the die edge.

The constraints are in ``flow/yerix_logic.sdc``:

======================  ==================================================
Constraint              Value
======================  ==================================================
Clock                   CLK, 5.0 ns
Derate                  0.95 early, 1.05 late, on cells and nets
D and RST_N             1.0 ns after the rising edge, from sg13g2_buf_2
ON and BIN, latest      settled 2.0 ns after the rising edge (output
                        delay 3.0 ns)
ON and BIN, earliest    0.24 ns after the rising CLK pin (set_min_delay,
                        with a minimum output delay of 0)
ON and BIN load         20 fF
======================  ==================================================

The latch masters open and the slaves close on the rising edge of CLKD, so
a select that changes before every slave has closed would pass master and
slave in one edge. The earliest bound covers the clock buffer and the
slave's closing, which ends when CLKB inside the latch driver falls below
10 % of VDDD. That took 232 ps from the rising CLK pin at ss_cold and at
ss_hot (latchdrv bench, rising-edge measures of CLKD and CLKB added to its
control block for this run), so the bound is 0.24 ns. The bound must run
from the rising edge, because one against the falling edge shows over 2 ns
of slack whatever the delay. Without ``set_output_delay -min 0.0`` beside
the latest output delay, OpenSTA takes 3.0 ns off the bound and it checks
nothing.

The bench ``flow`` runs the flow, then loads ``6_final.odb`` with its SDC
and SPEF and reports the worst slack of each corner with ``report_checks
-scenes``. Its figures, from ``signoff sim signoff/yerix.toml flow --corner
tt`` (75 CPU s for the flow and the report), are:

=============================================  =========================
Figure                                         Value
=============================================  =========================
Setup slack, slow (BIN[1])                     0.660 ns
Hold slack, fast (minimum output delay)        0.265 ns
Recovery and removal slack of RST_N            3.616 ns and 1.100 ns
Route DRC, antenna and electrical violations   0
KLayout rules other than density               0
Density and coverage rules (not judged)        15
Shortest CLK pin to ON or BIN, fast            0.505 ns
Longest CLK pin to ON or BIN, slow             1.340 ns
Cells                                          66
Power, fast corner                             0.156 mW
=============================================  =========================

The KLayout density and coverage rules are judged over a whole chip with its
fill, so a bare 99 um block breaks all 15 of them. The bench prints them as
``density_rules`` and counts them in no row. The flow reports power at its
last corner only, which is the fast one, with its default activity.

Hold repair puts a delay gate in each of the four BIN paths, which run from
the register straight to the pin, so the shortest path (BIN[2]) is about
twice the bound. The step bench runs its second transient with
this shortest path, less the 10 ps input bridge, the 50 ps to the midpoint
of the 100 ps output ramp and the 56 ps of sg13g2_buf_2 that it simulates
itself (``logicdelay`` of 388 ps). The flow bench fails when the routed
logic's shortest fast path is below the step bench's figure plus these
116 ps. With this delay the step bench settled in 4.55 ns at ff_cold, against
4.92 ns with the nominal 1.0 ns (step, ff_cold, 505 CPU s).
