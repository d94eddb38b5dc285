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

``latchdrv D CLK GP GN VDDD VSSD weight=W`` is a master-slave latch of 30
devices. The master is transparent while CLK is high, and the slave while CLK
is low, so the driver captures D on the falling edge. D = 1 steers the cell to
OUTP, with GP low and GN high. Both outputs swing from VSSD to VDDD.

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
