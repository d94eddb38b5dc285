Design notes
============

These notes record where the circuit departs from the block plan, and every
design failure met so far with its cause and fix. Figures name the run that
made them as bench, corner and netlist (schematic unless stated).

Departures from the plan
------------------------

``refpass`` is a leaf block that the plan does not list. It holds the pass
device, its matched copy, both PMOS cascodes, the cascode gate bias and the
NMOS turnaround of the reference. ``refgen`` keeps the plan's ports and now
contains only ``opamp``, ``refpass`` and ``trimladder``, so the loop bench can
open the loop between two blocks (op-amp output to pass gate) without a copy
of any device. ``benches/loop.sp`` repeats the three instance lines of
``refgen``; a change to the wiring of ``refgen`` must be made in both files.

``biasgen`` replicates two array units and an always-on switch of weight 2
with plain devices of the same W, L and orientation, rather than instances of
``csunit`` and ``swpair``, so that it stays a leaf block.

The diode connection of the bias stack (IREF to VBP) goes through a 300 ohm
rppd, because IREF and VBP are separate ports and no ideal element may join
them. It carries no DC current.

``trimladder`` has a VDDA port that nothing inside connects to, because the
ladder needs no well tie. ``swpair`` ties the n-wells of its switches and kick
dummies to its VDDA port. The first cut tied them to node C; the body effect
of a well on VDDA raises the switches' threshold magnitude, which an on
switch needs at ff and 85 C with res wcs (design review R33), and it takes the
well junction off node C, so no well sits on a signal node (R29). The
replica switch in ``biasgen`` has its well on VDDA as well, so the replica
stack sees the array's switch node, and its VBC diode grew from 10 to 12.5 um
to give the cascode back the margin that the body effect takes.

The macro's logic is simulated through d_cosim, and its 19 outputs pass
through ``sg13g2_buf_2`` on a bench supply of its own. ``benches/macro.inc``
joins that logic to ``yerix_analog`` under the macro's pin names, and every
macro-level bench includes ``benches/common.inc``, which holds the supplies,
the reference, the clock and the trim inputs.

Supplies and package
--------------------

VSSA and VSSD are separate nets up to the bench. Every supply and ground pin
of the macro reaches its bench source through one package and grid estimate
in ``benches/package.inc``: 0.5 ohm and 0.5 nH in each of supply and ground,
with 200 pF of the chip's own decoupling across each supply pair at the pins.
The decoupling carries 1.2 ohm in series, which damps the 1 nH loop to a Q of
about 1. The macro decouples VDDD with 40 pF of MIM capacitance
(``XCDD1`` to ``XCDD4`` in ``yerix_analog``) for the latches and the clock
buffer.

The latch drivers' output stages, which drive GP and GN and the kick
dummies, sit on VDDA and VSSA; the latches, the pre-drivers and the clock
buffer stay on VDDD and VSSD. An on switch holds node C one VSG above its
gate, so a gate rail in the other domain carries any ring between the two
domains into the output current (design review R26). With the output stage
in the array's own domain, the about 2.3 pC of gate charge that a full-scale
transition moves stays between VDDA and VSSA, where the leaf block
``decap`` returns it: eight units of thin-oxide NMOS of 26 pF each, each
damped by its own rppd of 16.5 ohm, 209 pF with 2.06 ohm in all and about
16,000 um2 of gate. The kit's MOS model has no channel resistance, so the
damping must be drawn. The size was chosen on the step bench at the shipped
trim code: 4 units (105 pF) settled in 2.61 ns at ff_cold, 8 units in 1.70
ns, 16 units (418 pF, at trim code 16) in 1.52 ns; at ss_hot the three sizes
read 2.27, 2.33 and 2.39 ns (step, ``signoff sim`` one run each). Eight
units are the smallest that keep 2.5 ns at every corner. Its gate leakage is
9.9 uA at tt, 85 C and 1.2 V and 63 uA (83 uW) at ff, 85 C and 1.32 V (one
operating point of the block alone each); the power row at tt carries its
6.7 uA at 27 C.
The static benches (``linearity``, ``trim``) take the same estimate at DC,
with its inductance set to 1 pH, because they read settled levels only and
the 1 nH loop rang for longer than a 4 ns code step. The step, sine, glitch,
start-up and headroom benches keep the full estimate.

Static path
-----------

The ``linearity`` and ``trim`` benches simulate the signal path without the
latch drivers. ``benches/static_path.py`` reads ``cells/yerix_analog.spice``
as generated and replaces each ``latchdrv`` with kit cells
(``sg13g2_inv_4`` on GP, ``sg13g2_buf_4`` on GN) on VDDA and VSSA, which
hold the same rail levels as the driver's output stage. Everything else, wire estimates and
decoupling included, stays as the generator wrote it. Every code is a level
of its own in one transient, never a sum of cell currents. Codes step every
4 ns, and every 10 ns where a unary cell switches, because such a step
overshoots about 0.6 LSB and rings about 0.02 LSB for about 3 ns. A level that
still moves more than 0.01 LSB in its last ns stops the run. The trim readings
and the held code are operating points: TRIM is a static input from the trim
store, so after any power-up the part settles to the operating point at its
supply and temperature, and the start-up bench covers the way there.

Simulation time
---------------

ngspice lowers trtol to 1 whenever XSPICE devices are in the circuit. With
the logic bridges present this doubled the time points of every clocked run
(headroom, 20 ns at ss_cold: 433 points against 251, reltol 1e-3). The
configuration sets ``xtrtol=7`` for every run, which keeps the usual trtol;
the bridges have explicit edges and delays, so their events are still placed
exactly. The KLU solver took a further 20% off the same run.

The array, the latch drivers and the reference together are about 1,500 PSP
devices, and each clock edge costs about 25 time points. A clocked run
therefore costs about 0.4 s of CPU time per ns at reltol 1e-3 and twice that
at 1e-4, plus about 13 s for the operating point. Benches keep the clock
stopped wherever only static figures are read (start-up and trim).

The new latch driver has 30 devices against 38, which takes the 19 drivers
from 798 to 570 devices. The package estimate works the other way, because
every clock edge now rings on the supplies. In the first clean-clone run of
this circuit a sine run took about 10 minutes and the ramp 33.5 minutes
(wall time of loaded runs, see the README).

At reltol 1e-4 ngspice resolves every clock edge in steps of 1 to 2 ps, so the
time points follow the tolerance and not the maximum step. The ramp therefore
integrates with trapezoidal steps damped by ``xmu=0.2``, as the linearity
bench does (the sine did too until it stopped at ss_cold, see below), which takes the ramp from 39,201 to 21,423 time points
(ramp, tt). The glitch bench runs at reltol 1e-3, which moves its area by
0.016 pV s (glitch, tt). The headroom bench stops the clock after the falling
edge that launches code 255, because the margins are read from a held state.
These benches and the start-up bench solve with KLU.

The step bench keeps Gear at reltol 1e-4, because at reltol 1e-3 the peak
figures read lower: VDDD droop 189 mV against 204 mV and VBP excursion 169 mV
against 185 mV (step, tt). The step and headroom decks raise xtrtol to 30, as
the design failures below record, and the ramp, start-up and sine keep 7.

The trim bench reads one part in two ngspice runs. The first reading is an
operating point, which goes through about 1,000 Newton iterations of gmin
stepping. Its node voltages become the ``.nodeset`` of a DC sweep over the
other readings and the full scale at every trim code, each point a function
of the swept source, so each point starts from the one before. The sweep
takes a few iterations a point and about 900 where the DAC code changes
side, against about 1,000 for each separate operating point. A tester run at
tt takes about 45 CPU s against 95 s for eight operating points, with
readings within 0.03 uA of theirs (trim, tt, sample 3). A DC sweep without
the node set stalled in gmin stepping at its first point on two runs (tt,
and tt sample 8), because each sweep point starts with a plain Newton
attempt whatever ``noopiter`` says.

Open observations
-----------------

These meet every row but are weak points of the design.

The linearity and the model bench take each cell's current and output
conductance from one function, ``yerix.extraction.cell_lines``: the secant
between the cell's readings at the two ends of the range that the transfer
spans (design review R28). The linearity bench reads each cell alone and at
full scale; the model bench clamps OUTN near one unary cell's voltage and
then releases it while code 0 is held, so it reads every cell at both ends
as well. The first cut's model bench took the conductance from a 1 mA test
current at 0.2 to 0.3 V, which left the model's full scale 0.08 to 0.16 LSB
off the transistors' and made the row model_agreement judge a parameter set
that the SFDR figures did not use.

The switch gates swing the full VDDA, and their gate-drain capacitance couples
that swing into the outputs. Without cancellation the differential output
first kicked about 0.4 V the wrong way for about 0.2 ns (step, tt, first cut);
the dummy devices of ``swpair`` cancel it to 2.3 to 4.4 mV (step, every
corner, shipped trim code, one ``signoff sim`` run each). Latch activity still
couples into the held output: when the 19 latch masters follow a different
next code the held output moves 0.135 LSB at ff_cold, 0.082 LSB at tt and
0.037 to 0.042 LSB at the ss corners (same runs), against the plan's 0.1 LSB,
and the model must carry it for the SFDR rows.

During start-up the full-scale current overshoots to about 3.7 mA for about
0.2 us (startup, tt), because the op-amp slews and overdrives the pass device
until the loop catches up. It settles within 1% by 2.2 us.

The step bench reads the droop of each domain across its own pair,
VDDA - VSSA at the array (``vdda_droop_mv``) and VDDD - VSSD at the latches
(``vddd_droop_mv``), never against the bench ground, which carries the
package's ground bounce. The first cut read v(vddd) against the bench ground.

Drawn array
-----------

``tools/gen_csarray.py`` writes both ``cells/csarray.spice`` and
``layout/csarray.tcl`` from one unit map. The array is the logic's 4 by 4
site matrix in each quadrant, with each site 2 by 2 units. The two top
quadrants are the same, and the bottom two are their images through the
array centre, so every cell but B0 has its centroid at the centre. B1 sits in
two opposite quadrants. B0 sits in the top-right quadrant, whose binary site
is nearest the centre, and the spare takes its image. The top quadrants are
copies rather than mirrors, so each cell needs four full-width straps instead
of eight; a bowl-shaped gradient is then only partly cancelled. With
gradients in unit pitches from the centre, the worst INL over the unary code
is 0 for 0.1% per pitch along either axis, 0.116 LSB for a radial 0.01% per
pitch squared and 0.026 LSB for a saddle of the same size. A Metal5 grid feeds
VDDA, because 2 mA through the 1 um Metal1 side bars of the first drawing
would drop about 12 mV from top to bottom (estimate by hand; the extraction
is capacitance only and cannot show it).

Design failures
---------------

**opamp.** Loop unstable, crossover 34 MHz, PM -19 deg, GM -1.7 dB (loop, tt).
  Cause: With a 1 uA tail, Cc 2 pF and Rz 40 kohm the nulling zero (2.4 MHz) sat below crossover, and the loop gain stayed above 1 past it.
  Fix: Tail 0.4 uA, Cc 4 pF and Rz 20 kohm gave PM 99 deg and GM 17 dB at tt.

**opamp.** Gain margin 10.6 dB (loop, ff_cold), and 10.55 dB with res wcs.
  Cause: Above the zero the loop gain is gm1 (Rz - 1/gm of the second stage) times the pass gain, and gm1 doubles at ff_cold.
  Fix: Rz 16 kohm, tail 0.2 uA and Cc 2 pF gave GM 15.4 dB (14.1 dB with res wcs).

**refpass.** Pass device in triode, VSD 0.16 V against VDSAT 0.20 V (ss_cold and ss_hot, code 31).
  Cause: Pass device and cascode shared 0.48 V of headroom badly.
  Fix: Pass 16u/1u, cascode 40u/0.5u and a cascode-bias diode 1.2 um wide leave 52 mV of margin or more.

**refpass.** NMOS mirror margin 23 mV (ss_cold, code 0).
  Cause: Too little drop between the cascode and mirror gates.
  Fix: 11 kohm between the gates and weak-inversion cascodes of 32u/1u give 63 mV.

**biasgen.** VBC at 0.034 V with the array cascodes deep in triode (DC bench, ss_cold).
  Cause: The VBC diode of 0.6u/8u was too weak for its 4 uA sink.
  Fix: A 1u/3u diode gives source VSD 0.30 V, cascode VSD 0.24 V and 0.21 V of switch margin at ss_cold.

**biasgen.** Second pole inside the diode loop of the bias stack (first cut, found before simulation).
  Cause: A 10 kohm filter resistor between IREF and the 20 pF of array gates on VBP.
  Fix: 300 ohm, so that IREF and VBP act as one node.

**biasgen.** Cascode margin 16.8 mV (headroom, ss_hot), first attempt at a stiffer VBC.
  Cause: The VBC diode was widened to 4u/3u and its sink to 8u/2u for four times the current. The sink sat in triode at VBC near 0.2 V and the diode near weak inversion, so VBC fell to 0.13 V and took the cascode VSD with it.
  Fix: A 10u/3u diode on a 32u/2u sink mirrored from an 8u/2u diode. The sink stays saturated, the diode carries 26 to 42 uA with a gm near 150 uS, and VBC sits where source and cascode margins balance: 108 and 104 mV (headroom, ss_hot). The decoupling of VBC grew from 0.6 to 2.4 pF.

**latchdrv.** Crossing of 0.33 V and 56 ps of delay mismatch (latchdrv, tt), first new driver.
  Cause: The binary gates were padded with a switch pair held at VDDD, which loads them far more than a real switch near node C.
  Fix: The output stage scales with W + 2 and is padded inside the driver.

**latchdrv.** Crossing of 0.33 V (latchdrv, tt).
  Cause: The slave's two sides opened about one fast inverter apart.
  Fix: A weaker local clock inverter, a stronger slave pull-up, a weaker pull-down and an output stage of 1 um NMOS to 0.3 um PMOS a weight give 0.022 V.

**latchdrv.** Held output moved 0.168 LSB when the masters followed a different next code (step, ff_cold).
  Cause: The supply current of 19 masters switching at once.
  Fix: Smaller, slower masters give 0.110 and then 0.109 LSB, against the plan's 0.1 LSB. Not yet met, and listed as pending.

**benches.** The linearity bench read 0.0247 LSB of drift at code 240 and took 221 CPU s (linearity, tt, gear, reltol 1e-4, 3 ns steps).
  Cause: Too short a step after a unary cell switches, and gear's cost.
  Fix: Trapezoidal integration at reltol 1e-3 with 4 ns steps, and 10 ns where a unary cell switches.

**benches.** Samples 7 and 8 failed the drift check, and sample 9 did not finish (linearity, tt).
  Cause: Point-to-point trapezoidal ringing on the 0.1 ns output pole, and a pivot order that made every factorisation about 40 times dearer.
  Fix: xmu=0.2 and the KLU solver; every sample then took 86 to 96 CPU s on the schematic.

**benches.** Code 248 still moved 0.0214 LSB in its last ns (linearity, tt, extracted array, with the package estimate).
  Cause: The 1 nH package loop with the VDDD decoupling rang past the 4 ns step.
  Fix: The static benches take the package at DC. The no-mismatch run then read an INL of 0.0045 LSB and a drift of 0.0066 LSB in 88 CPU s.

**benches.** The trim bench stopped at tt, -40 C and 1.08 V on a 'singular matrix' warning printed during gmin stepping, although the operating point converged.
  Cause: The error pattern of the bench matched the warning.
  Fix: It matches only real ngspice errors.

**benches.** The tester read 2.0398 mA where the part delivered 2.0489 mA, 0.44% low (trim, tt, 27 C and 1.2 V).
  Cause: The tester's voltages were read against the bench ground, so each carried the drop of the VSSA current in the 0.5 ohm package estimate. The load reading carries the forced and the DAC current there, the full-scale reading only the DAC current.
  Fix: The voltmeter's low side senses the VSSA pad, and each output pad has its own force and sense contacts. The tester then reads 2.0489 mA.

**benches.** The array bench stopped at tt, sample 10, with 'timestep too small' after gmin and source stepping.
  Cause: Newton from zero did not find the bias loop's solution.
  Fix: A ``.nodeset`` near the bias solution; every sample and corner then converges.

**step.** Settling 3.96 ns at ss_hot and 4.92 ns at ff_cold, not settled at tt (step, extracted array, first clean-clone run).
  Cause: The array current did not move (VDDA - VBP within 0.08 mV and VDDA - VBC within 0.45 mV at quiet instants, design review R26). The two supply domains rang against each other through their package leads, VSSA - VSSD -411/+535 mV at about 5 GHz, and an on switch holds node C one VSG above its gate, which sat on VSSD, so the ring moved charge on node C and out of the output current. The first record of this failure named the bounce of VDDD and the bias lines against the bench ground as the cause; those readings carried the ground bounce of the package and were not the cause.
  Fix: The latch drivers' output stages moved onto VDDA and VSSA, so the switch gates move with the array, and the leaf block ``decap`` (209 pF of thin-oxide MOS damped by 2.06 ohm of rppd) returns the gate charge inside the analog domain. At the shipped trim code the step then settles in 1.92 ns at tt, 2.20 ns at ss_cold, 2.32 ns at ss_hot and 1.70 ns at ff_cold, the worse of both logic delays, which differ by under 1 ps (step, clean-clone CI run of commit 8973bce). Attempts on the way: a 2 ohm substrate tie between VSSA and VSSD in the fixture (diagnostic, 4.85 ns at ff_cold, not kept); 100 pF of MIM across VDDA - VSSA alone, or 40 pF across each domain pair, with the output stage still on VDDD (design review trial, no better).

**decap.** Four decoupling units (105 pF) settled in 2.61 ns at ff_cold, past the 2.5 ns aimed at (step, ff_cold, shipped code 8).
  Cause: Less capacitance lets VDDA - VSSA droop further on the gate charge of a full-scale step (32.6 mV against 26.6 mV with eight units, same runs).
  Fix: Eight units (209 pF), 1.70 ns at ff_cold.

**step.** The step bench read bias_recovery_ns of 40.4 to 40.9 ns in every run, about the whole record after the last step (step, every corner, first form of the bench).
  Cause: The measure, not the bias. It compared VBC and VBP with their value at the last time point of the record, which sits at another phase of the clock ripple than the samples before it, so the tolerance of 0.1 LSB was never met for long. Against the same clock phase 15 ns later the bias lines stay within 0.1 LSB of full scale from about 1.3 ns after the last step on, so they do not creep by that much over those 15 ns; the drift of IREF of about 0.19 LSB over 67 ns that the design review saw was not examined further here.
  Fix: The bias lines are compared with the same clock phase three periods later (``yerix.measure.recovery_time``), with the ripple subtracted; the bias then recovers in 0.86 to 1.32 ns (step, every corner, shipped code). The record now ends three periods after the last judged instant, 78 ns in place of 100 ns.

**biasgen.** Cascode margin 43.0 mV at ss_hot at the shipped code 22 (headroom, ss_hot), with the switch n-wells on VDDA and the 12.5 um VBC diode of the design review's trial.
  Cause: At the shipped code the ss_hot part carries 9% more current than at code 16, so the switch VSG and the cascode VDSAT grew and the cascode, which sits below the source, took the loss.
  Fix: VBC diode widths of 14 and 16 um moved the margin to the source (48.2 and 27.4 mV left there); 13.5 um balances them, 54.2 mV source and 56.0 mV cascode at ss_hot, 69.3 mV at ss_cold, 76.6 mV at tt and 100.8 mV at ff_cold (headroom, one ``signoff sim`` run each), and at least 65.1 mV at the five crossing corners (``make crossings``).

**benches.** The step at ss_hot ran more than four times slower with the 13.5 um VBC diode than with 12.5 um, with the same time points and Newton iterations (12 ns of the step deck: 327 s against 78 s, of which matrix factoring 241 s against 5 s).
  Cause: The Sparse 1.3 solver kept a pivot order, chosen at the operating point, that fills the matrix in; which order it chooses depends on the values at the operating point.
  Fix: The step bench solves with KLU, 68 s for the same 12 ns. The first cut's step had stopped on a timestep too small with KLU; with the output stages on VDDA and the damped decoupling it completes at every corner (step, CI run).

**benches.** The latchdrv bench found no fall and rise times at the crossing ss, -40 C with VDDD 1.32 V and VDDA 1.08 V (``make crossings``).
  Cause: Its 10% and 90% thresholds came from VDDD, while the gates now swing on VDDA, so 90% of 1.32 V was never reached.
  Fix: Gate thresholds from the output stages' VDDA, clock thresholds from VDDD.

**benches.** The model bench failed at ss_hot, sample 10: the operating point at 27 C and 1.2 V that finds the shipped code did not converge, ngspice went on with NaN currents, picked code 0, and then the corner's operating point failed at code 0 in all three of the bench's retries (model, ss_hot, samples 1 to 10, one ``signoff sim`` run).
  Cause: The convergence trap of the kit's ESD diode, met from a circuit read in at 1.2 V and 27 C; and the control lines judged a full scale only by its sign, which NaN passes.
  Fix: The model and linearity benches, whose supplies and trim store are DC sources, move them and the temperature with ``alter`` and ``option`` instead of ``reset``, so the circuit is read once at its corner; that operating point converged for sample 10 (code 23) and gives the same figures as the reset at ss_hot samples 1 and 2. A full scale that is NaN, not positive or above 10 mA now stops the run, and the model bench counts it as a failed operating point to retry.

**benches.** signoff refused the headroom bench: its deck never used {vdd} once the fixture's supplies followed the trimming convention.
  Cause: The convention wrote the supplies as {trimming ? 1.2 : vdd}.
  Fix: ``benches/common.inc`` takes the corner's supplies as parameters cornera={vdd} and cornerd={vddd}.

**benches.** The step bench took about 9 CPU minutes a run with the record at 78 ns and the minimum-delay run at 43 ns (step, ff_cold).
  Cause: Every clock edge costs about 100 time points at reltol 1e-4, and the reset held the logic for 3.5 clock periods before code 0 came out.
  Fix: RST_N rises after one clock edge, so every step comes 10 ns earlier with code 0 still out for 10 ns before the first judged step, and the minimum-delay run ends after the two judged steps and takes its held levels from the nominal record. The figures moved by at most 2 ps and 0.0003 LSB, and the minimum-delay run's time points fell from 4,382 to 3,557 (step, ff_cold, before and after, with the Sparse solver).

**sine.** The sine at ss_cold stopped at 281.7 ns on a timestep too small in the ESD diode of OUTP (CI run of commit d99174e, the first at the shipped trim code).
  Cause: The convergence trap of the kit's ESD diode, met under trapezoidal integration; with chgtol=1e-16 or rshunt=1e12 the same run stopped at 56.9 ns, with gmin=1e-10 at 166.7 ns (sine, ss_cold, one ``signoff sim`` run each).
  Fix: Gear integration at the same reltol of 1e-3. The run at ss_cold then completed with a level error of 0.0112 LSB and 2.57 mW, and took about 1.5 times the CPU time of the trapezoidal runs.

**faults.** The planted model fault was not caught: 33 of its 40 runs stopped in the model bench instead of reading a low SFDR (CI run of commit d99174e).
  Cause: The new extraction reads each cell on OUTN while code 0 is held, and the cell whose gate lines the fault crosses sits on OUTP there, so its OUTN current read -0.7 nA to +0.07 nA; the extraction refused any current not above zero as a sign error. At ff_cold, sample 2, the fault's operating point at the corner also failed with all three of the bench's settings.
  Fix: The extraction refuses only currents below -0.1 uA, so a cell with no current on the side read is a reading near zero; the bench tries a fourth setting, a junction gmin of 1e-10, which passes that operating point. The patched copy then read 27.9 to 28.0 dBc at tt and ff_cold, all 20 runs (model, samples 1 to 10 at each corner).

**benches.** The first whole CI run at the shipped trim code took 216 CPU minutes (CI run of commit d99174e, user and system time of ``.ci/run``), past the 200 aimed at.
  Cause: The shipped code adds an operating point with gmin stepping (about 10 CPU s) to each of about 105 runs and a reset to some, the trim bench's 16 hold runs each repeated the whole procedure (three reading runs) to learn their code, and the 80 model runs, planted fault included, cost about 52 CPU s each against 34 s before.
  Fix: The hold runs of the trim bench take the code from the one-point pick, which the run of the same corner at 27 C and 1.2 V shows to equal the procedure's, about 20 CPU s a run against 57 s; the model and linearity benches move their sources with ``alter`` instead of a reset, about 4 CPU s a run less. The sine's Gear integration costs about 18 CPU minutes more. The next clean-clone run (commit 8973bce) took 245 CPU minutes, still past 200, and stands in the pending list as cpu_budget; the README's CPU table gives its benches.

**benches.** Step at ss_cold, glitch at ff_cold and start-up at ss_cold stopped with 'timestep too small' (first clean-clone run).
  Cause: The package inductors at the first time point (step, glitch) and the ESD diode of OUTP during the supply ramp (start-up).
  Fix: For the start-up, a charge tolerance of 1e-16 C (chgtol) completes the ramp at ss_cold, 2.62 us, and so does rshunt=1e12, while a largest step of 5 ns in place of 20 ns stops at the same 0.54 us (startup, ss_cold, one run each). The bench keeps chgtol.

**benches.** Nine of ten linearity samples stopped on the drift check at codes 8 and 40 (linearity, tt, extracted array, first clean-clone run).
  Cause: The step that switches the 64 uA binary cell rings longer on the extracted array.
  Fix: Such steps last 6 ns; all ten samples then passed with a drift of 0.0098 LSB at most.

**latchdrv.** Weight 1 was 16 ps slower than weight 16 (latchdrv, tt).
  Cause: The kit's junction-area formula gives a one-finger device 1.8 times the drain area per width of a multi-finger one.
  Fix: Even finger counts throughout.

**latchdrv.** CLK load of 4.4 fF per weight, about 1.1 pF in all and 0.36 mW of clock power.
  Cause: Every stage scaled with the weight.
  Fix: A fixed latch and pre-driver with only the output stage scaled, and the pre-driver padded to 17 weights.

**latchdrv.** A zero-width pad device at weight 16.
  Cause: ``.if`` inside a subcircuit is not evaluated for each instance.
  Fix: A pad of 17 - weight, so weight 16 keeps one weight of pad.

**latchdrv.** Weight 1 was 15 ps late.
  Cause: Every switch gate carries about 1 fF whatever its weight.
  Fix: Four 0.15 um trim devices bring it to 5.4 ps at tt.

**latchdrv.** 265 ps of delay and a 6 mV crossing.
  Cause: The slave's rising side came only through its keeper.
  Fix: A fully clocked slave with its pull-up one gate later.

**latchdrv.** 0.94 ns of delay with contention.
  Cause: The slave's PMOS gates were on the wrong master node.
  Fix: Rewired.

**latchdrv.** Setup over 200 ps (ss_hot).
  Cause: The master's pull-up came through its keeper only.
  Fix: A fully clocked master meets 200 ps at ss_hot.

**clkbuf.** 0.36 ns from the CLK pin to the crossing at tt, which would miss 0.5 ns at ss_hot.
  Cause: Four inverter stages with 171 ps of delay.
  Fix: Two stages, 86 ps.

**logic.** vlnggen wrote a library named ``.so``.
  Cause: It takes the name from a ``.v`` file only.
  Fix: The Makefile copies the top to a ``.v`` file that is read as SystemVerilog.

**logic.** An unknown code read as 0 in Icarus.
  Cause: An ``int'`` cast turned X into 0, which would hide a reset fault.
  Fix: Two-bit compares, so X propagates.

**benches.** Timestep too small on the logic supply.
  Cause: Trapezoidal integration around the bridges.
  Fix: Gear integration in every clocked deck.

**benches.** The start-up bench took over 40 minutes of CPU time in its first form (estimate from the headroom run at tt).
  Cause: The clock ran through the 3 us of supply ramp and bias settling, and every clock edge costs about 25 time points.
  Fix: The clock starts at 4 us, after the bias has settled. The sum of both outputs carries the whole array current whatever the latches hold, so the start-up time needs no clock.

**benches.** Every mismatch sample of the ramp stopped with 'Transient op failed, timestep too small' after gmin and source stepping (ramp, tt, samples 1 to 10).
  Cause: The KLU solver. The same deck found its operating point with the default sparse solver in 15 s.
  Fix: KLU is not used.

**benches.** The ramp at tt was stopped by signoff's 30-minute limit (ramp, tt).
  Cause: A time step argument of 0.1 ns also set the largest step, so every clock period took at least 50 points on top of the 50 that its two edges need.
  Fix: A time step argument of 0.5 ns, and a 60-minute limit for the ramp bench.

**benches.** The trim bench read each window with 1 ns steps and took 5 minutes for 11 us with the clock stopped (trim, tt).
  Cause: The largest step followed the 1 ns time step argument.
  Fix: A largest step of 100 ns, and the confirmation and hold runs stop after their one window.

**benches.** The hold run of the trim bench stopped with 'timestep too small' in the ESD diode of OUTP while the supply was cycled (trim, tt at 1.32 V, and at -40 C and 1.32 V).
  Cause: Newton iterations ran out at the diode's turn-on while VDDA rose again, with the forced current present through the dip in the first version.
  Fix: The forced current is off while the supply is cycled, as on a tester, and the hold run of the trim bench uses itl4=100 and chgtol=1e-16; the same run then completed at both corners. The first whole CI run then stopped twice more in the same diode (tt at 27 C and 1.2 V, at the start of the dip; ff_cold at -40 C and 1.32 V, when the clock starts). A largest step of 10 ns and rshunt=1e12 (1 pA per volt on every node) completed both, but the rerun then stopped at tt, -40 C and 1.32 V at the start of the dip. A power-up from 0 V on every node (uic) completed that point at reltol 1e-4 but stopped at ss, -40 C and 1.32 V, and at reltol 1e-3 it stopped at 12 of the 20 points. The hold run therefore cycles the supply with the dip settings, and where ngspice cannot converge through the dip it powers the part up from 0 V at reltol 1e-4 instead and says so in its log. With TRIM a static input both end in the same power-up with the code held. The convergence trap in the kit's ESD diode is not solved.

**benches.** INL of 0.027 LSB with no mismatch, all of it from code 255 (ramp, tt, reltol 1e-3).
  Cause: The binary counter of pulse sources wrapped to code 0 after code 255, so all 19 cell inputs toggled 1.2 ns before code 255 was sampled.
  Fix: The ramp reads its codes from a file and holds code 255 for two more clocks.

**benches.** Each trim reading took 2.5 minutes, so the trim rows alone came to about 180 CPU minutes of CI (trim, ss_cold at 27 C).
  Cause: At reltol 1e-4 the eight clock periods of a reading took 2,900 of its 3,300 time points.
  Fix: Readings run at reltol 1e-3, read on flat windows microseconds after the last clock edge. The hold run through the supply dip keeps reltol 1e-4.

**benches.** Settling read 18.7 ns at ff_cold while every other corner read 1.4 to 2.0 ns (step, ff_cold, first CI run).
  Cause: The band was checked over four clock periods after the launch. At ff_cold the output leaves the 0.5 LSB band for about 100 ps twice more: by 0.56 LSB 1.25 ns after the rising edge that registers the next code, when all 19 latch masters toggle, and by 0.52 LSB just after a later falling edge with no data change. Both are feedthrough from the latch drivers, not the step.
  Fix: Each step is judged from its launching edge to the next falling edge, against the level at the end of its hold. Settling at ff_cold is then 0.84 ns. The feedthrough of about 0.5 LSB at ff_cold (0.3 LSB at tt, 0.15 to 0.19 LSB at the ss corners) stays in the output and counts against the glitch and SFDR figures, which the model must carry.


**model.** The model read every entry as garbled in Verilator and gave NaN outputs (model, ideal parameters).
  Cause: A comment that began with the word Verilator was taken as a pragma and stopped the build, so an old binary ran; Verilator also rounds $realtime to whole time units, and at 1 ns the edges at 2.5 ns fell on whole nanoseconds.
  Fix: The comment was reworded and the model's time unit is 1 fs.

**model.** The model crashed Icarus and split words at the letter r (logic bench).
  Cause: Icarus reads the escape for a carriage return as a plain r, and crashes on a string cast of one character.
  Fix: The carriage return is compared as the number 13 and words grow by substr.

**model.** The ideal model read 61.1 dBc on the SFDR tone against 68.0 dBc for an ideal 8-bit DAC (tests/test_model.py).
  Cause: The run harness repeats its codes modulo their count, and a lead-in of 16 codes ahead of the 4096 made the repeat 4112 periods long, so the record was not one period of the tone.
  Fix: The harness gets the 4096 codes alone and runs 16 periods more; the record is the last 4096.

**model.** The fitted steps of the model bench had residuals of thousands (model, tt).
  Cause: During a gate kick a cell type's total current crosses zero, and its share on OUTP, current on OUTP over the total, went to plus and minus infinity.
  Fix: The fit leaves out the instants where a type's total current is more than a fifth off its static value; the kick is taken as the charge beyond the fitted share.

**model.** model_error_lsb read 0.66 LSB, a gain error growing linearly with the code (linearity, tt, samples 1 and 2).
  Cause: The loads were taken as the output voltage over the output current against the bench ground, while the loads return to VSSA, which sits about 1 mV above it through the package estimate.
  Fix: Every output voltage of the linearity and model benches is read against VSSA. The model error then read 0.0096 and 0.0099 LSB.

**model.** The model's full-scale current missed the run's by 0.16 LSB with the output conductance taken incrementally at 0.2 to 0.3 V, and by 0.083 LSB at 0 to 0.2 V (linearity, tt, samples 1 and 2).
  Cause: A cell's current falls by about 0.04 uA in the first 14 mV of its output and by only 0.02 uA from there to 0.2 V, so no incremental conductance fits the whole range.
  Fix: Each cell's conductance is the secant between its own output voltage when alone and at code 255, the range of the transfer.

**faults.** A unary switch pair at weight 1 in place of 16, the first candidate for the model fault, moved its cell by 0.05 LSB at tt and the SFDR by 0.5 to 2.6 dB (model, tt, ss_cold and ss_hot on a patched copy), and was dropped.
  Cause: At 16 times the current density the narrow switch lifts node C, but the source and cascode keep enough headroom to stay saturated.
  Fix: The fault crosses the gate lines of one unary cell instead, a 16 LSB move, and the model reads 28.0 dBc (model, tt, on a patched copy).

**model.** The unary up step of four mismatch samples fitted with a delay of 1.05 to 1.18 ns against 0.43 to 0.6 ns for the rest (model, ss_cold samples 4, 5 and 9, ss_hot sample 4, first clean-clone run of the model).
  Cause: At the slow corners the unary cells' total current overshoots to 1.9 times its static value for about 1 ns after the 240-unit step, with the package bounce, and the fit left out every instant more than a fifth off the static value, so it saw only the tail.
  Fix: The fit leaves out only the instants where a kick takes the total below half its static value. The four samples then fit 0.45 ns like the rest, with residuals of 2 to 4%, and ss_cold sample 4 reads 56.6 dBc against 56.4 dBc before (model bench refitted on the same block runs).

**faults.** The model fault was not counted as caught: 39 of its 40 runs read 28 dBc, but at ss_hot, sample 4 the operating point failed with 'timestep too small' in the ESD diode of OUTP, and a run with no value is no catch (first clean-clone run of the model).
  Cause: The same convergence trap of the kit's diode as in the start-up and trim benches.
  Fix: First rshunt=1e12, 1 pA a volt on every node, which completed all four samples at ss_hot on a patched copy, where a charge tolerance of 1e-16 C did not (model, ss_hot, samples 1 to 4, one run each). The next clean-clone run then failed the same operating point on the circuit without the fault (model, ss_hot, sample 4), which had passed without rshunt. The bench now tries its operating point again with the next settings when it fails, first without rshunt, then with it, then with a charge tolerance and gmin as well, and its log names the settings that served.

**benches.** Every clock edge cost about 130 time points at reltol 1e-4, in steps of about 1 ps for the first 100 ps after the edge (step, tt, a 30 ns copy of the nominal run: 3,176 points, 833 rejected).
  Cause: The circuit's own edges under the truncation tolerance. Clock source edges of 100 ps in place of 50 ps gave 3,229 points and logic bridge output edges of 200 ps in place of 100 ps gave 3,191. ``newtrunc`` and ``option trtol`` in the control block changed nothing, because ngspice sets trtol from xtrtol whenever it loads the circuit, which the shipped trim's ``reset`` does.
  Fix: The step and headroom decks set xtrtol=30 in a control block ahead of the common include. At tt, no mismatch, before and after: step 386.7 and 290.7 CPU s (settling 1.9154 and 1.9181 ns, kick 2.35 and 2.27 mV, overshoot 2.512 and 2.636 LSB, held output 0.0818 and 0.0766 LSB); ramp 1,149.8 and 673.9 s (level error 0.0218 and 0.0231 LSB, 23,398 and 13,277 points); headroom 95.5 and 75.0 s (76.5498 mV both); start-up 117.1 and 86.6 s (1.7811 and 1.7806 us); linearity with trtol=30 137.4 and 102.2 s (inl 0.00399 LSB both, dnl 0.00316 and 0.00295, model_error 0.00911 and 0.00894, drift 0.00556 and 0.00639 LSB). Each was one ``signoff sim`` run on the circuit before the latch driver change. With the new latch driver and the shared return, the start-up at ss_cold with xtrtol=30 stopped at 587 ns on a timestep too small in the ESD diode of OUTP (startup, ss_cold), so the start-up keeps xtrtol 7. The ramp with xtrtol=30 stopped the same way at 61.6 ns (ramp, tt), so it keeps xtrtol 7 too. The linearity's ten samples with trtol=30 read a drift of up to 0.00934 LSB against 0.00839 LSB at trtol 7, within 7% of the bench's 0.01 LSB stop, for about 17 CPU s a run (linearity, tt, samples 1 to 10), so the linearity keeps trtol 7 as well. Reltol 1e-3 on the step took 211.7 s but moved the overshoot to 2.779 LSB and the held output to 0.0676 LSB, so it was not kept. The glitch bench gained only 16 s and keeps its settings.

**sine.** The sine with a truncation tolerance of xtrtol=100, and again with 30, stopped at ff_cold on a timestep too small in the ESD diode of OUTP, at 26.4 ns and 161 ns (sine, ff_cold, one ``signoff sim`` run each).
  Cause: Not traced. At tt, xtrtol=100 read 0.0088 LSB and 2.9302 mW in 208.4 CPU s against 0.0089 LSB, 2.9304 mW and 515.4 s, and it completed at ss_cold and ss_hot.
  Fix: None. The sine keeps Gear at reltol 1e-3 with xtrtol 7, which completed at ff_cold in 514.9 CPU s.

**benches.** Every operating point started with 'Starting dynamic gmin stepping' (an operating-point copy of the step deck, tt, the shipped trim's point at 27 C and 1.2 V: 1,077 iterations, 8 to 11 s).
  Cause: Newton does not converge from zero volts through the reference loop and the bistable latches, because the PSP and r3_cmc models limit no junction or gate step. The op-amp alone as a follower needs gmin stepping (591 iterations, and 1,491 with itl1=1000 without converging), and converges in 16 iterations with a guess on its output. The singular matrix of the first attempt, at nodes that have no conductance while every device is off (PSP's noise node, the resistors' inner nodes, array and ladder nodes behind off channels), only ends that attempt early: rshunt=1e12 removed it and took the iterations to 3,277. gminfactor=100 gave 835 iterations, gmin=1e-10 with it 692, and source stepping alone failed. A guess of every node converged in 7 iterations (1.27 s), and a guess of the reference, bias, latches, nodes C, gate lines, decap and CLKD in 20. With the KLU solver, which every bench uses, ngspice refuses a ``.nodeset`` ('KLU mode cannot create a new element') and the shipped trim stops, so the earlier trial of a guess on the model bench may not have taken effect at all.
  Fix: None yet. A guess built from the deck's supplies and the latch states of the code at t=0, solved with the default solver, is the next thing to build and must be checked at every corner and sample.

**faults.** The planted model fault reran all 40 model runs, 42.4 CPU minutes of the CI run of commit 974174c, because it was aimed at the sfdr row (four corners, ten samples).
  Cause: A fault that only moves a cell's own current is read into the model's parameters from the same patched netlist, so it cannot fail ``model_agreement``, and the sfdr row was the only model row left to aim at (design review R24).
  Fix: The fault now breaks the independence of the cells, which the model assumes when it composes the transfer from each cell's own lines: the OUTN switch of the fifth unary cell takes its gate from the sixth cell's driver (GNU6 for GNU5). With ON4 high and ON5 low both switches of that cell conduct and it puts 66 uA on OUTP in place of 128 uA. On a patched copy the linearity bench read model_error_lsb of 4.86 and 4.90 LSB against the 0.25 LSB limit, inl 7.84 and 7.91 LSB and dnl 7.83 and 8.00 LSB (linearity, tt, samples 1 and 2, one ``signoff sim`` run, 166 CPU s a run). The fault is aimed at ``model_agreement``, whose ten samples at tt cost about 28 CPU minutes against 42.

**faults.** The planted model fault gave no value at tt, sample 6 in the CI run of commit 12dde93: the linearity bench reported that ngspice failed on the patched copy, and a crash is no catch, so the faults check failed with 2 of 3.
  Cause: The run's log stayed on the CI machine and was not read. With the OUTN switch of cell 5 on cell 6's gate, the step of the linearity bench that turns cell 6 on alone leaves both switches of cell 5 off, and that cell's sources then drive node C towards VDDA with no path for their current. Any gate swapped between two cells leaves such a step in the bench.
  Fix: The fault is planted in the model's code, which the netlist does not feed: its select vector joins the unary and binary selects in the wrong order (``{on, bin}`` for ``{bin, on}``), and the fault's entry rebuilds the model with ``make model``. The transistor runs are then those of the good circuit. On a patched copy model_error_lsb read 49.004 and 49.021 LSB against the 0.25 LSB limit (linearity, tt, samples 1 and 2, one ``signoff sim`` run).

**sine.** A trapezoidal sine that runs again on Gear where it stops short was tried for CPU time, and failed (sine, ss_cold, one ``signoff sim`` run).
  Cause: The trapezoidal run at ss_cold stopped at 281.7 ns in the ESD diode of OUTP as before, ``option method=gear`` with ``reset`` in the control block did not change the integration method, and the second run stopped at the same instant. signoff also reads the first run's 'Timestep too small' in the log as a run with no value.
  Fix: None. The sine stays on Gear at every corner. On the same circuit at tt the trapezoidal run took 4.8 minutes of wall time against 7.3 minutes on Gear, with 2.9653 against 2.9304 mW and a level error of 0.0092 against 0.0089 LSB (sine, tt, one ``signoff sim`` run each, lightly loaded machine).

**benches.** An initial guess by ``.nodeset`` did not keep the operating points of the model bench out of gmin stepping (model, tt, samples 1 and 2, one ``signoff sim`` run each, on a clean copy of commit f233d91).
  Cause: Both operating points report a singular matrix at the first Newton attempt, before at the source-cascode node of one extracted unit of cell C4 and at the reference's TOP node. The guess named the reference and bias loop at their tt values, every node C at 0.47 V, the outputs, CLKD and each latch's state for code 0 with CLK low; the singular node then moved to OUTP and the bias mirror, and without a guess on the outputs to the ladder and an op-amp bias resistor. The operating-point iterations went from 2,126 to 1,908 at sample 1 and from 1,632 to 1,920 at sample 2, both points still in gmin stepping. sfdr_dbc (67.942 and 67.990 dBc) and trim_code (16) were unchanged, but the fitted delays, bias time constant and bias per unit moved by up to 2%, because the guess picks the latch state that the first clock periods start from.
  Fix: None yet. The guess was taken out, and cpu_budget stays in the pending list. The first Newton step that no single node guess repairs is the next thing to find.

**loads.** With 0.5 ohm of return shared by the two loads (a Metal4 strap of 5.7 squares at 88 mohm/sq), the linearity bench read model_error_lsb of 0.634 and 0.637 LSB against the 0.25 LSB limit (linearity, tt, samples 1 and 2), and in the clean-clone run of commit a9a0e3c the model bench's block run at tt, sample 8 stopped at 26.5 ns on a timestep too small in the ESD diode of OUTP.
  Cause: The shared return carries the whole full-scale current at every code, so each output read against VSSA carries an offset of about 1 mV that the model's load, taken as a voltage over a current at one end of the transfer, turns into a gain error. Reading the outputs against the loads' own return node brought the error to 0.0087 and 0.0088 LSB (same samples). The stop at sample 8 has a cause of its own, in the next entry.
  Fix: The loads carry the return again, and the model and linearity benches read both outputs against the loads' own return node (model_error_lsb 0.00884 and 0.00865 LSB, linearity, tt, samples 1 and 2, against 0.00882 and 0.00863 LSB without the return; inl, dnl and the LSB unchanged). The trim procedure's slope reading read both loads at 100.391 ohm and shipped code 16 with 2.0486 mA, as without the return (trim, tt, 27 C and 1.2 V).

**benches.** With the loads' shared return in the schematic, the model bench's block run at tt, sample 8 stopped at 26.5 ns on a timestep too small, reported in the ESD diode of OUTP (clean-clone CI run of commit a9a0e3c, and again in one ``signoff sim`` run of model, tt, sample 8).
  Cause: The masters were switching and the time step had grown to 0.106 ns. The next step of 0.2 ns failed, and every step cut from it failed as well, the first four with a singular matrix at the source-cascode node of cell C14, down to 2.5e-22 s. The diode only reported the last voltage it limited: OUTP sat at 0.209 V against 1.199 V on VDDA, so it was reverse-biased by 0.99 V. With 0.4 ohm of return, or with a largest step of 0.1 ns, the same deck completed. With 9 fF of wiring capacitance on the return, itl4=100 or the Sparse solver it stopped at the same instant after the same 693 time points. Gear integration completed it but moved bias_per_unit from 150.6 to 53.6 ppm, so it was not used.
  Fix: A block run that stops short is run again with a largest step of 0.1 ns, then 0.05 ns, at the same integration and tolerances, and each attempt keeps its own log. Sample 8 then read 67.981 dBc against 67.978 dBc without the return, and the 40 runs of the four corners completed with only this one retried (model, every corner, samples 1 to 10, one ``signoff sim`` run a corner). The fitted bias terms of the model scatter by up to 20% with the step sequence alone (bias_per_unit 176.4 and 149.7 ppm at tt, sample 3, without and with the return) and its SFDR by a few tenths of a dB (sample 8 at ss_hot: 67.983 and 67.444 dBc at largest steps of 0.2 and 0.1 ns, direct deck runs), which the model's check on a tone (design review R36) must take into account.

**latchdrv.** First attempt at the step overshoot: 1.425 LSB on the rise and 1.461 LSB on the fall, decay 0.662 ns, settling 2.200 ns (a copy of the step deck cut to 33 ns with the nominal logic delay, ss_hot, no mismatch; the same copy read 4.585 LSB, 0.587 ns and 2.337 ns on the circuit before).
  Cause: The output PMOS was grown from 0.3 to 0.6 um a unit and the slave's NMOS side from 1 to 1.5 um, so GN rose earlier and faster and node C dipped 61 mV in place of 98 mV. GN still rose mostly after the new switch conducted.
  Fix: Not kept, because the overshoot was not halved at ss_hot.

**latchdrv.** Second attempt: 0.895 LSB with 2.117 ns settling at ss_hot and 0.750 LSB with 1.644 ns at ff_cold (same cut step deck, no mismatch).
  Cause: With a 0.8 um output PMOS, a 2 um slave NMOS side and XCN at 1 um, the GN rise overlapped the GP fall, but GP fell later because the faster CLKB loaded its slave side. A 1 um output PMOS read 0.952 LSB at ss_hot.
  Fix: Not kept. XCN stays at 0.5 um and the slave's PMOS side grows instead.

**latchdrv.** Third attempt, kept: overshoot 0.678 LSB with a decay of 0.555 ns at ss_hot, 0.688 and 0.573 at ff_cold, 0.623 and 0.542 at tt and 0.393 and 0.481 at ss_cold, against 4.56, 2.19, 2.51 and 3.08 LSB before (step, every corner, no mismatch, shipped trim code, one ``signoff sim`` run a corner).
  Cause: The sequential gate edges coupled about 100 mV into node C, see the section on the step overshoot below.
  Fix: The output PMOS is 0.8 um a unit, with the pad copies matched, the slave's PMOS side 5 um and its NMOS side 2.5 um, and XCN stays at 0.5 um. A 6 um PMOS side stopped the operating point of the shipped trim code at ss_hot. GN now starts to rise about 80 ps after GP starts to fall. Settling reads 2.014 ns at ss_hot, 1.611 at ff_cold, 1.741 at tt and 1.446 at ss_cold, the held output 0.1095 LSB at ff_cold against 0.133, the kick 7.2 to 11.8 mV against 2.3 to 4.4 mV, and the VDDA droop 38.4 mV at ff_cold against 26.5 mV. Glitch reads 0.311 pV s at ss_cold (glitch), headroom 54.2 mV at ss_hot as before (headroom) and power 2.988 mW at tt against 2.93 (sine). The latchdrv bench at ss_hot reads a delay mismatch of 26.5 ps against 13.3 ps and a static driver current of 0.56 uA against 0.23 uA.

**model.** On the sine bench's tone the part of the third harmonic that the model adds to its corner's linear DAC read 74.2 to 78.8 dBc against 82.6 to 86.8 dBc on the transistors, 4 to 13 dB pessimistic (model bench block runs, no mismatch, against the tone bench, every corner, ``tools/model_check.py``).
  Cause: The bias recovery was sized on the 240-unit step, sensed by the binary cells on OUTN. Their own output falls by 0.2 V there, and they read 118 to 169 ppm a unit moved, while the 15-unit step, sensed by the unary cells on OUTP whose output moves 13 mV, leaves an area of -18 to 38 ppm a unit over the same time constant. The tone moves at most 40 units a clock. Scaling the old term by 0.25 to 0.35 matched the transistors' third harmonic, and no other term moved it by more than 2 dB.
  Fix: beta is taken from the area of the 15-unit step's disturbance up to the masters' edge, divided by tau_bias from the 240-unit fit, with the kick of the rising CLK edge bridged. The part added then reads 83.3 to 90.6 dBc and the whole third harmonic agrees within 0.6 dB (``make model-check`` of commit a0519a4).

**model check.** The transistors' second harmonic on the sine bench's record read 66.7 to 71.9 dBc, against 90.6 to 94.1 dBc on the model run periodically, which looked like a missing even-order mechanism (sine, every corner, clean-clone CI run of commit 6302f4c).
  Cause: The sine bench records one pass of the 64 codes, which starts from the reset code 128 and not from the tone's last code. The first transition puts about -70 dBc into every bin, and the ideal model on the same single pass reads 69.4 dBc at the second harmonic.
  Fix: The check runs its own tone bench, the sine bench led by the tone's last 8 codes, and the model on the same codes. The transistors' second harmonic then reads 91.4 to 100.5 dBc.

**trim.** A tester whose TRIM writes are all offset by one code, confirmation included, still ships the part one code off (``tests/test_trim.py``, strict expected failures).
  Cause: The ladder's ratio fixes where the fitted 1/FS line reaches zero (code 92.84), and a constant write offset moves it by exactly the offset. The circuit's own zero sits 0.37 to 0.58 codes above the law (switch resistance 0.03 to 0.16 codes, the compression of the reference mirrors the rest) and spreads by 0.55 codes, one sigma of 20 mismatch draws at tt, mostly from the reference mirrors (trim reading decks at 27 C and 1.2 V, tt, ss and ff, outside the repository).
  Fix: Partly. The fit refuses a zero outside 90.51 to 95.78, which holds four sigma of mismatch and the meter. Of 1,000 modelled tt parts with that spread, it refuses 55 to 89% with a three-code offset, 5 to 29% with two and at most 1% with one, which cannot be told from mismatch. The pending row ``trim_offset_tester`` keeps the rest.

**latchdrv.** The masters need 0.937 ns of select setup before the falling CLK pin edge at ss_cold and 0.744 ns at ss_hot, against the plan's 0.5 ns (setup_hold, no mismatch, one ``signoff sim`` run a corner).
  Cause: A falling select pulls the master node up through two 0.5 um PMOS in series against the keeper, kept small for the VDDD current that moves the held output. The earlier entry that records 200 ps at ss_hot names no bench or criterion; this bench reads the present cell with the package and a 10% push-out of the gate crossing.
  Fix: None yet. Widening the master's two PMOS from 0.5 to 1 um read 1.350 ns at ss_cold and 0.755 ns at ss_hot, with the master's hold up from -0.008 to 0.247 ns (setup_hold, one ``signoff sim`` run on a copy), so it was not kept. The routed logic's latest output leaves 1.16 ns at the flow's slow corner, so the part as routed keeps 0.22 ns. The row ``master_setup`` stands in the pending list.

**ci.** The clean-clone CI run of commit 9657eb7 took 203.0 CPU minutes, past the 200 for both macros, against 188.2 for the same benches less setup_hold on commit 6302f4c.
  Cause: The machine's load, not the work. Each linearity run took the same 23,226 Newton iterations and 6,729 time points as alone, but 155 to 188 s of analysis time in the run against 123 to 128 s alone (linearity, tt, samples 1 and 2, one ``signoff sim`` run). ``signoff run`` had eight simulations at once on the 8-core machine.
  Fix: ``make test`` runs the sign-off with at most four at once (``SIGNOFF_JOBS``). The CI run of commit acd91c1 then took 186.3 CPU minutes and 3,907 s of wall time, against 2,678 s.

**loads.** The trim procedure refused 4 of the 10 mismatch samples at tt (6, 8, 9 and 10) for loads 0.51 to 0.88% apart, although the code nearest 2.04 mA delivered 2.0304 to 2.0521 mA on each (trim, tt, 27 C and 1.2 V, samples 1 to 10, one ``signoff sim`` run on commit 4c0a811).
  Cause: The loads were rppd of 6 by 2.04 um, 12 um2 each. The kit's sheet, width and length mismatch gave each 0.45% and the pair 0.640% rms (load_pair, tt, 200 samples), and the 0.5% pair tolerance lay inside that spread. The trim bench had run the procedure only on the corners with no mismatch, where the two loads are equal.
  Fix: The loads are 30 by 11.26 um, 338 um2 each, with the same 99.9 ohm at tt. The pair differs by 0.120% rms (load_pair, tt, 200 samples), so the 0.5% tolerance lies 4.2 sigma out, and the procedure accepts all 10 samples, which ship 2.0303 to 2.0524 mA (trim, tt, samples 1 to 10). Each load adds about 16 fF at its pad to the 200 fF of the pad estimate. The rows ``trim_refuses_good``, ``fs_trimmed_mismatch`` and ``load_pair_spread`` keep it.

**benches.** With the 30 um loads the glitch bench at tt stopped before its transient: the shipped trim's operating point at 27 C, 1.2 V and code 16 failed dynamic and true gmin stepping, source stepping and the transient operating point (clean-clone CI run of commit 4d96711). The other macro benches at tt, with the same control lines and other stimulus levels at time zero, converged.
  Cause: Not found. Gmin stepping in this circuit starts from the latches' and the logic's state at time zero, and a small change of the output nodes moved the glitch deck's start onto a path that does not converge. A shunt of 1 Tohm on every node did not help.
  Fix: The glitch deck steps gmin by a factor of 3 in place of 10. It then converged at every corner and read 0.186 pV s at tt, 0.308 at ss_cold, 0.302 at ss_hot and 0.160 at ff_cold (glitch, one ``signoff sim`` run a corner).

Full-scale step overshoot
-------------------------

Before the latch driver was changed, the full-scale rise overshot its final
level by 4.56 LSB at ss_hot and by 2.18 LSB at ff_cold, and the fall by 4.66
and 2.23 LSB (bench step_probe,
nominal logic delay, no mismatch, shipped trim code 22 at ss_hot and 8 at
ff_cold). The overshoot came from node C of every cell that turns on. The
table gives the probed cells of the judged 0 to 255 rise before the change,
with times from the launching CLK edge.

========================================  ==================  ==================
Quantity                                  ss_hot              ff_cold
========================================  ==================  ==================
GP fall, 10 to 90%                        0.34 to 0.47 ns     0.14 to 0.20 ns
GN rise, 10 to 90%                        0.55 to 0.82 ns     0.22 to 0.34 ns
C pulled down, unary cells 1 and 8        97 to 98 mV         119 to 121 mV
C pulled down, binary cell 3              92 mV               111 mV
C above its final level (all three)       29 to 31 mV         37 to 39 mV
Return of C, time to 1/e                  0.23 to 0.26 ns     0.15 to 0.17 ns
Unary cell current, final                 126.3 uA            129.1 uA
Unary cell current, lowest                41 uA, 0.51 ns      1.3 uA, 0.21 ns
Unary cell current, peak                  178 uA, 0.78 ns     211 uA, 0.35 ns
Unary cell current over final             41%                 63 to 64%
Binary cell 3 current, peak (final)       88 uA (63 uA)       105 uA (65 uA)
VDDA - VBC, largest move                  +14.3 mV            +19.0 mV
VDDA - VBP, largest move                  +1.1 mV             +1.1 mV
VDDA - VSSA droop                         12.0 mV, 0.43 ns    26.5 mV, 0.18 ns
Output overshoot, peak                    4.56 LSB, 1.29 ns   2.18 LSB, 0.94 ns
Output overshoot, time to 1/e             0.58 ns             0.55 ns
========================================  ==================  ==================

GP falls first and pulls node C down through the switch's gate capacitance,
so the cell's current into the outputs dips. GN then rises, lifts C above its
final level and the cell delivers more than its current until C has returned
through the on switch. The peak cell current coincides with the end of the GN
edge at both corners. VBC moves with the GP edge and VBP by about 1 mV, so
neither bias line nor the droop, which peaks before the cell current does,
carries the overshoot. The output peaks 0.5 to 0.6 ns after the cell current
and decays more slowly than C returns, because the excess charge is filtered
by the output pole. Note that the output decay (``overshoot_decay_ns``) is
therefore not the return time of C. At ss_hot one unary cell's excess current
through a single 0.3 ns pole gives about 5.7 LSB at 1.38 ns, near the 4.56 LSB
at 1.29 ns measured. At ff_cold the excess charge after the cell current has
reached its final value is only about 1.1 fC a unary cell against 16 fC at
ss_hot, yet the output still overshoots by 2.2 LSB, so the shaping by the
output network is not fully explained there.

The switch changes state only in the lowest 0.1 to 0.15 V of its gate swing,
while its gate couples into node C over the whole swing. GP fell completely
while the old switch still conducted, so the charge it took from C came out of
OUTN, and GN rose completely after the new switch conducted, so the charge it
put into C went into OUTP after the output had nearly settled. Both moved the
differential output the same way.

The latch driver now starts the rising gate about 80 ps after the falling one,
with a stronger output PMOS and slave, so the two gate charges largely cancel
at node C. Both switches are off for about 50 ps at ss_hot, and node C rises
about 30 mV in that time, which the cascode's margin takes. The cell's peak
current is still about 40% over its final value, but the excess now arrives
while the output is still rising: after 0.9 ns it is 2.2 fC a unary cell at
ss_hot against 5.8 fC before. The table gives the probed cells after the mend
(bench step_probe, nominal logic delay, no mismatch).

========================================  ==================  ==================
Quantity                                  ss_hot              ff_cold
========================================  ==================  ==================
GP fall, 10 to 90%                        0.35 to 0.48 ns     0.14 to 0.20 ns
GN rise, 10 to 90%                        0.43 to 0.58 ns     0.19 to 0.25 ns
C pulled down, unary cells 1 and 8        30.5 to 31.0 mV     64.2 to 65.3 mV
C pulled down, binary cell 3              22.6 mV             57.5 mV
C above its final level (all three)       29.7 to 31.3 mV     28.3 to 30.0 mV
Unary cell current, lowest                0.7 uA, 0.46 ns     0.0 uA, 0.19 ns
Unary cell current, peak (final)          177 uA (126.1 uA)   183 uA (129.0 uA)
VDDA - VBC, largest move                  -4.8 mV             +10.1 mV
VDDA - VSSA droop                         18.4 mV, 0.46 ns    38.3 mV, 0.19 ns
Output overshoot, peak                    0.68 LSB, 1.72 ns   0.69 LSB, 1.31 ns
Output overshoot, time to 1/e             0.56 ns             0.57 ns
========================================  ==================  ==================

A slow tail of about 2 uA a cell, 1.3 to 2.4 ns after the edge, now sets the
settling at ss_hot. Its source has not been traced.

The step bench prints the overshoot of the judged rise and fall in LSB of the
run's own full scale (``overshoot_lsb``, ``overshoot_fall_lsb``) and the time
from the peak to its fall to 1/e of the peak (``overshoot_decay_ns``,
``overshoot_fall_decay_ns``), the worse of both logic delays. A step that
never passes its final level reads 0, and an overshoot under 0.05 LSB reads a
decay time of 0.

Setup and hold
--------------

The ``setup_hold`` bench measures on transistors how far ahead of and behind a
CLK pin edge the data must be stable. It covers the input register against
the rising edge and the latch masters against the falling edge, and you run it
like every other bench, for example
``signoff sim signoff/yerix.toml setup_hold --corner ss_hot``.

The stock flow maps the input register onto eight ``sg13g2_dfrbpq_1`` cells
(``build/flow``, ``6_final.v``). Each D pin enters through ``sg13g2_buf_1``,
and D[7] passes one more ``sg13g2_inv_1`` because its register resets to 1.
The CLK pin drives one ``sg13g2_buf_2`` and two ``sg13g2_buf_2`` leaves of four
registers each. The bench rebuilds two such trees from the kit's transistor
netlists, with the wire loads of ``6_final.spef`` and the Liberty pin
capacitance of each register's fanout on Q. The D[7] path sets the setup time
and a plain path the hold time. The D pins are driven by 50 ps ramps, about
the slew of the SDC's driving cell, and the CLK pin by 50 ps edges through
50 ohm.

For the latch masters, all 19 drivers on CLKD are probes of weight 16, each
with its select through ``sg13g2_buf_2`` on the logic supply, its switch pair,
node C and gate wires, and its 16 array units. The supplies come through the
package estimate with the macro's own decoupling, and ``refgen`` at trim code
16 and ``biasgen`` set the bias.

A capture passes when the output reaches the right level with one crossing,
and its delay from the CLK pin (Q at half VDDD for the register, the GP and GN
crossing for the latch driver) is at most 10% longer than with the data
settled. Setup is the least lead of the data edge (half VDDD at the pin)
before the clock edge at which the capture passes, and hold the least lag
after it. Both are taken for a captured 1 and a captured 0, and the worse is
printed. Each part runs one transient in which every probe has its own data
offset on a fixed grid. Where the next smaller offset is still captured, only
late, the figure is interpolated on the delay, which errs on the long side.
Where it is not captured, the figure is the last passing offset, and where
every offset passes it is the grid's least, an upper bound. The register's
grid has a step of about 40 ps, the masters' setup 100 to 200 ps.

=========  ==============  =============  ===================  ==================
Corner     ``d_setup_ns``  ``d_hold_ns``  ``master_setup_ns``  ``master_hold_ns``
=========  ==============  =============  ===================  ==================
tt         0.050           0.085          0.478                -0.019
ss_cold    0.081           0.132          0.937                -0.008
ss_hot     0.074           0.125          0.744                -0.006
ff_cold    0.035           0.056          0.313                -0.011
=========  ==============  =============  ===================  ==================

The table comes from one ``signoff sim`` run a corner with no mismatch
(setup_hold, schematic). The four runs took 100 CPU s in all, 94 s of it in
ngspice.

The input register keeps wide margins. D arrives 1.0 ns after an edge (SDC
input delay) and is captured 5.0 ns later, so the rows ``register_setup`` and
``register_hold`` allow 4.0 ns and 1.0 ns.

The latch masters miss the plan's budget. With ON and BIN settled 2.0 ns after
the rising edge, the select leads the falling edge by 0.5 ns, and the row
``master_setup`` fails at ss_cold (0.94 ns) and ss_hot (0.74 ns). A falling
select is the slow case at every corner: at ss_cold a captured 1 needs 0.48 ns
and a captured 0 0.94 ns. A falling select must pull M up through two 0.5 um
PMOS in series against the keeper, and the cell gives its master's small
devices as chosen for less VDDD droop. That is read from the netlist, and M
was not probed. The design failures record 200 ps at ss_hot for the fully
clocked master, and this bench, with its push-out criterion and the package,
reads 0.74 ns for the present cell. The routed logic's latest output, 1.340 ns
after the rising edge at the flow's slow corner (flow), still leaves 1.16 ns
before the falling edge, 0.22 ns more than the worst figure.
