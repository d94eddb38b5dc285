Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked from the requirements and the plan alone. Each finding is a
concrete failing case, with the fix taken into the plan and the run or test
that covers it. Findings R10 to R12 come from a second reading of the plan.
Findings R13 to R20 come from a review of the built first cut, R21 to R25
from a review of the revised plan, R26 to R29 from a review of the corners,
the drawn array and the model, and R32 to R35 from a review of the plan as
revised after them. R37 to R44 come from a review of the signed-off macro
and the plan of the 10-bit version. R31, R36 and R43 are taken up in part,
and stand in the pending list with R37 and R44. R30 is taken up. R45 comes
from the trim procedure run on mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - R1
     - At ss, -40 C and 1.08 V node C sits one switch VSG above ground, so source and cascode get 0.32 to 0.48 V against the 0.45 V they need, and the cascode falls into triode.
     - high
     - The branch is budgeted from the switch gate. The switch has L = 0.3 um in its own n-well tied to C, and biasgen replicates source, cascode and an on switch.
     - ``headroom`` bench and the project row ``headroom`` (every margin at least 50 mV), every corner
     - yes
   * - R2
     - The reference loop has three gain stages, and a plain Miller capacitor puts a right-half-plane zero two octaves below crossover, which costs 75 to 81 deg.
     - high
     - Nulling resistor above 1/gm of the second stage at ss_cold, Cc sized at ff_cold, pass-gate and ladder-top poles at 4 fc or more.
     - ``loop`` bench at codes 0 and 31, rows ``loop_phase_margin`` and ``loop_gain_margin``, every corner
     - yes
   * - R3
     - The CI estimate left out the planted faults, and its CPU figures per bench disagreed with each other.
     - medium
     - One ramp and one sine run at tt are measured and recorded, and the transistor sine uses 64 samples.
     - CPU figures in the README, wall time printed by ``.ci/run``
     - yes
   * - R4
     - A trim register that resets to code 16 brings a trimmed part back 3.4 to 12% off after any reset.
     - high
     - TRIM[4:0] is a static input from the chip's trim store, and the macro has no volatile trim register.
     - ``trim`` bench: trim at 27 C and 1.2 V, then the operating point at each supply and temperature of the row with the code held; ``startup`` bench for the way there from 0 V
     - yes
   * - R5
     - A straight line through FS readings picks a code one step off near the top of the range (1.66% low at 281 ohm/sq).
     - medium
     - 1/FS is fitted as a straight line in the code, and the residual rejects a garbled set.
     - pytest cases from the ladder law at 281 and 285 ohm/sq, swapped bits and garbled readings
     - yes
   * - R6
     - A tone of exactly 10 MHz repeats every 20 samples, so an ideal 8-bit DAC reads 48.9 to 59.1 dBc.
     - high
     - The model tone is 205 cycles in 4096 samples (10.0098 MHz).
     - ``tests/test_model.py`` (the ideal 8-bit tone at the chosen bin and the ideal model both read 68.0 dBc, injected spurs read their own level); model bench
     - yes
   * - R7
     - Block runs and the whole-DAC run draw different mismatch, so model agreement passes or fails by luck.
     - high
     - The model takes its cell currents from the same ngspice run as the static transfer it is compared with.
     - ``linearity`` bench, which measures each cell's current alone in the run that sweeps all 256 codes and stops when the model's full-scale current misses the run's by more than 0.05 LSB; row ``model_agreement``
     - yes: ``model_error_lsb`` 0.0096 and 0.0099 LSB (linearity, tt, samples 1 and 2)
   * - R8
     - A schematic with one device per cell cannot match a layout of 16 separate stacks per cell, so LVS fails.
     - high
     - ``csarray`` is 256 instances of ``csunit``, unit for unit as drawn, with no m, and dummies tied to VDDA.
     - LVS of the drawn core in ``signoff/csarray.toml``
     - yes
   * - R9
     - With no latch reset and the clock stopped through power-up, the output sits near code 255 while the radio is held in reset.
     - medium
     - The reset state is reached through the clock: two CLK cycles with RST_N low give code 128.
     - ``startup`` bench, figure ``reset_error_lsb``
     - yes
   * - R10
     - The tester reads a voltage across on-chip loads of the same rppd as the ladder, so dividing by a nominal 100 ohm hides a sheet error: a part 9% low passes.
     - high
     - The load is read at the pins. A known current is forced into OUTP at code 0, and the code 255 voltage is divided by the resistance found.
     - ``trim`` bench (pins only), ``tests/test_trim.py`` with ladder and load both 10% high
     - yes
   * - R11
     - SFDR taken from one settled sample per clock cannot see switching and settling distortion. A rise-fall skew of 0.3 ns gives -48 dBc that such a model does not report.
     - high
     - The spectrum is taken from the model's continuous output, with delay and settling for each cell type and direction taken from the block runs.
     - model bench (the model's output is the exact mean over each sixteenth of a period, with a fitted step for each cell type and direction); ``tests/test_model.py`` (a 0.3 ns rise-fall skew reads below 60 dBc)
     - yes
   * - R12
     - Trim codes that share bit patterns hide a swapped bit order, and a stuck meter fits a line with zero residual.
     - high
     - Codes 5, 18 and 25 give every TRIM bit a different pattern. The slope is bounded, identical readings are refused, and the chosen code is read again before it is accepted.
     - ``tests/test_trim.py`` (all ten swaps, stuck and garbled readings), confirmation reading in the ``trim`` bench
     - yes
   * - R13
     - The step bench held code 255 for four clocks, so the latch masters never toggled inside the judged period. With a different next code, settling at ff_cold read 3.74 ns against 3 ns.
     - high
     - The step bench registers a different code in the judged period (0, 255, 0, 255). The slave's clocked devices sit next to its outputs, and the master is isolated from its held nodes.
     - ``step`` bench, row ``settling``, every corner
     - no: the masters' disturbance is cut on ideal supplies (0.109 LSB at ff_cold), but with the package estimate settling reads 3.96 ns at ss_hot and 4.92 ns at ff_cold, and the row stands in the pending list
   * - R14
     - The switch gates swing the full VDDD on 1,275 um of gate a side, which kicks the differential output 0.4 V the wrong way at tt and 0.57 V at ff_cold.
     - high
     - Cross-coupled dummy devices in ``swpair`` couple the opposite gate into each output with the switch's gate-drain overlap.
     - ``step`` bench figure ``excursion_mv``, project row ``kick`` (at most 200 mV), every corner
     - yes: 4.7 mV at ss_hot and 13.4 mV at ff_cold (step, extracted array)
   * - R15
     - The latch-driver bench stood ideal current sources in for the array and left out the wires and loads, so the delay match it showed did not hold in the top level.
     - high
     - The bench loads the drivers with csunit stacks and their real bias, the top level's wire estimates and the loads cell.
     - ``latchdrv`` bench
     - yes
   * - R16
     - CI took 326 CPU minutes, mostly ten clocked ramps of 20.8 minutes for INL and DNL and twenty trim runs of 4 to 5 minutes.
     - high
     - INL and DNL come from the static transfer of all 256 codes (``linearity``), the ramp runs once at tt, and each trim reading is an operating point.
     - CPU table in the README, read from the run folders of the sign-off run
     - yes
   * - R17
     - The trim rows printed the tester's own pins-only reading, so an error of the pin method would pass unseen.
     - high
     - ``fs_trim_ma`` and ``fs_hold_ma`` are the summed drain currents of the OUTP switches at code 255, and ``tester_fs_ma`` is printed beside them. The procedure checks each load against the rppd range and keeps a guard band of the stated tester accuracy.
     - ``trim`` bench, ``tests/test_trim.py`` (load range, guard band, end codes)
     - yes: the tester reads the delivered current to 0.01 uA at every corner (trim, every corner, 27 C and 1.2 V)
   * - R18
     - All grounds were one ideal node and the supplies had 0.2 ohm, so the VDDD droop of a full-scale transition and its effect on the latch delays were not seen.
     - medium
     - VSSA and VSSD are separate up to the bench, every supply and ground pin has one package estimate (``benches/package.inc``), and the macro decouples VDDD with 40 pF.
     - ``step`` bench figure ``vddd_droop_mv``; ``sine`` bench
     - yes: the droop reads 93 mV at ss_hot and 301 mV at ff_cold, and it is the cause of the settling miss
   * - R19
     - A logic output that changes sooner than the slave's closing after the rising edge passes master and slave in one edge. The fixed 1.0 ns d_cosim delay hides it.
     - medium
     - The step bench runs once more with the shortest clock-to-output delay that the flow reports at its fast corner (0.505 ns, 388 ps in the d_cosim core); the flow bounds the outputs' minimum delay at 0.24 ns from the rising edge, the slave's closing at ss_cold and ss_hot.
     - ``step`` bench (worse of the two delays); ``flow`` bench (hold slack, and it fails if the routed logic is faster than the step bench's figure)
     - yes: hold slack 0.265 ns (flow, fast corner)
   * - R20
     - VBC came from a 4 uA diode against 0.85 pF while 256 cascode gate-drain capacitances tie it to the C nodes, which leaves a code-dependent memory of tens of ns.
     - medium
     - The VBC diode carries 26 to 42 uA with a gm near 150 uS, and VBC has 2.4 pF of decoupling.
     - ``step`` bench figures ``vbc_excursion_mv``, ``vbp_excursion_mv`` and ``bias_recovery_ns``
     - in part: the figures are printed, but with the package estimate VBC and VBP move 59 to 273 mV with the supply bounce and read as recovered only at the end of the record
   * - R21
     - The CPU budget of the revised plan did not close at about 240 CPU minutes before DRC, LVS and extraction.
     - high
     - A budget for each bench, with the trim at 60 s and the linearity at 2 minutes a run.
     - CPU table in the README
     - yes: the whole run with the model, the logic, the flow and every fault took about 175 CPU minutes (clean-clone CI run of commit c923895, ``tools/cpu_table.py``)
   * - R22
     - A reduced off level from a replica in biasgen cannot supply 1.5 pC in 50 ps, and still lifts OUTN by 62 to 74 mV.
     - high
     - VDDD stays the off level, and the kick is cancelled with dummy devices.
     - ``step`` and ``headroom`` benches
     - yes
   * - R23
     - A contact resistance in the force path or a part of the forced current lost ships a part 5% high or 15% low, and a guard band above 0.69% rejects good parts.
     - high
     - Separate force and sense contacts, both loads read, a 0.5% pair check on loads 0.12% rms apart and a tester accuracy of 0.69% or better.
     - ``tests/test_trim.py`` (5 ohm force contacts, 15% and 1% of the forced current lost at either pad, load pair in both orders and at its own spread, meter within and beyond its stated accuracy, stated accuracy above 0.69%), ``trim`` bench with 3 ohm force and sense contacts at every corner and on 10 mismatch samples at tt
     - yes
   * - R24
     - A model fault aimed at ``model_agreement`` cannot fail it, because the model takes its parameters from the same patched netlist.
     - medium
     - ``fault_model`` first aimed at ``sfdr`` with one unary cell's gate lines crossed. It is now planted in the model's own code, which the netlist does not feed: the select vector joins the unary and binary selects in the wrong order, so each cell's current follows another cell's select. It is aimed at ``model_agreement`` (10 runs in place of 40, design review R37), and a patched copy read model_error_lsb of 49.0 LSB against 0.25 (linearity, tt, samples 1 and 2). A fault that crossed two cells' gates in the netlist left both switches of a cell off in one step of the linearity bench, and one of its ten runs crashed in CI, which is no catch.
     - ``fault_model``
     - yes: on a patched copy model_error_lsb read 4.86 and 4.90 LSB against 0.25 (linearity, tt, samples 1 and 2)
   * - R25
     - A minimum-delay bound written against the falling edge checks nothing, and the step at minimum delay was only recorded.
     - medium
     - The step bench judges the worse of the nominal and the minimum delay; ``set_min_delay`` from the rising edge comes with the flow.
     - ``step`` bench; flow hold slack
     - yes: ``set_min_delay`` from the rising edge binds beside ``set_output_delay -min 0.0``, hold slack 0.265 ns (flow, fast corner)
   * - R26
     - Settling missed, 4.92 ns at ff_cold and 3.96 ns at ss_hot, unsettled at tt. The array current did not move; the two supply domains rang against each other through their package leads, and an on switch holds node C one VSG above its gate, which sat on VSSD, so the ring moved charge on node C and out of the output current.
     - high
     - The latch drivers' output stages on VDDA and VSSA; the leaf block ``decap``, 209 pF of thin-oxide MOS damped by 2.06 ohm of rppd, across VDDA - VSSA. The latches, pre-drivers and clock buffer stay on VDDD.
     - ``step`` bench at every corner with both logic delays; ``latchdrv`` bench and ``make crossings`` with VDDA 0.24 V above and below VDDD
     - yes: 1.92 ns tt, 2.20 ns ss_cold, 2.32 ns ss_hot, 1.70 ns ff_cold at the shipped code, both delays within 1 ps, kick 2.3 to 4.4 mV (step, clean-clone CI run of commit 974174c)
   * - R27
     - Every macro-level bench ran at trim code 16, a part that the tester never ships at ss or ff, and the record said the switch stays saturated at the ff, 85 C crossing where the shipped part's switch leaves saturation.
     - high
     - Every macro-level bench (step, sine, glitch, start-up, headroom, ramp, model, linearity, and the array bench) finds the shipped code in its own run and runs at it, and prints it as ``trim_code``. The switch margin is mended by R33.
     - ``trim_code`` in every run of those benches; ``headroom`` at every corner and ``make crossings``
     - yes: code 16 at tt, 22 at ss_cold and ss_hot, 8 at ff_cold (step and headroom, one ``signoff sim`` run each)
   * - R28
     - The row model_agreement judged a model whose cell conductance came from another extraction than the one that made the SFDR figures.
     - medium
     - One function, ``yerix.extraction.cell_lines``, gives each cell's current and output conductance as the secant between its readings at both ends of the transfer's range, and the linearity and model benches both call it; the model bench reads each cell at both ends by clamping OUTN near one unary cell's voltage while code 0 is held.
     - ``tests/test_model.py`` (cell_lines on known lines, either order, bad readings); ``linearity`` and ``model`` benches
     - yes: model_agreement 0.0086 to 0.0088 LSB (linearity, tt, samples 1 and 2)
   * - R29
     - The switch pairs' n-wells sat on node C, and the kit's PMOS model carries no well junction, so the well's capacitance and leakage were missing from the node that sets settling and glitch.
     - medium
     - The n-wells of the switches and kick dummies are tied to VDDA, which takes the junction off node C. No well of the macro sits on a signal node now: every PMOS bulk is VDDA or VDDD (``cells/``), so no well junction needs adding.
     - ``step`` and ``glitch`` benches; the bulk connections of every PMOS in ``cells/``
     - yes
   * - R30
     - ``make`` on a fresh clone stopped at the step bench with a Python traceback, printed Magic's reports on the terminal, overwrote the committed plots with an untitled local run, and the datasheet lacked VDDL, setup and hold, the output compliance and the power per supply, with a wrong source column.
     - medium
     - ``make`` runs every bench of both configurations at tt, prints each bench as it starts, keeps going past a failure and ends with ``tools/summary.py``, the figures against the limits and the pending list. Magic and the compilers write logs under ``build/``. Plots go to ``build/plots/``; ``make doc-plots`` writes ``doc/plots/`` from a named sign-off run and titles each plot with it. The datasheet's source column says model, extracted, schematic, Icarus or the STA corner, and it gains the pins with their planned sides, the size, setup and hold measured on the transistors (``setup_hold`` bench), the compliance, the power of each supply at every corner and the held output.
     - ``make`` on a fresh clone; ``setup_hold`` bench at every corner
     - yes: ``make`` on a fresh clone of commit acd91c1 ran all 16 benches at tt, drew the four plots into ``build/plots/``, left ``doc/plots/`` untouched and ended with its summary and status 0 in 42 minutes (43.8 CPU minutes); the datasheet is written from the clean-clone CI run of the same commit, and ``master_setup`` of the setup_hold bench misses at the ss corners (pending)
   * - R31
     - A tester whose TRIM write is offset by a constant on every read, the confirmation included, gives readings on a valid ladder line and ships the part one code off.
     - medium
     - The fitted 1/FS line's zero is checked against the ladder's ratio (code 92.84), with 0.6 codes for the switch resistance and the mirrors' compression and 2.2 codes either side for four sigma of mismatch (``zero_window`` in ``yerix/trim.py``).
     - ``tests/test_trim.py`` (offsets of 1 to 4 codes on every write, the zero's independence of sheet and gain, parts at both edges of the window); ``trim`` bench
     - partly: offsets of three codes or more are refused; one code cannot be told from the circuit's own spread of 0.55 codes (one sigma, 20 draws at tt) and stays in the tests as strict expected failures and pending as trim_offset_tester
   * - R32
     - Finding the shipped code with the procedure's five readings in each of about 105 runs of CI would have taken the run past 200 CPU minutes.
     - high
     - One operating point at 27 C, 1.2 V and code 16 reads the whole array current as the sum of every switch current, the ladder's ratio law R(code)/R(16) = 1 + (16 - code) x 488/37,500 gives the nearest code, and ``reset`` puts the corner back at that code (``shipped_trim_lines`` in ``benches/static_path.py``). The trim bench prints this pick beside the whole procedure's and fails if they differ. The kit's mismatch draw is the same before and after ``alterparam`` and ``reset``.
     - ``trim`` bench at every corner (``one_point_code``); ``tests/test_trim.py`` (one_point_code against pick_code over 25 sheets and gains); ``tests/test_mismatch_hold.py``; CPU table in the README
     - yes: one-point code 16 equals the procedure's at tt (trim, ``signoff sim``); the clean-clone run covers every corner
   * - R33
     - An on switch's margin is about its threshold magnitude less V(OUTP); at ff and 85 C with res wcs a shipped part's OUTP reaches about 220 mV, which leaves about -1 mV.
     - high
     - Switch n-wells on VDDA, whose body effect adds 70 to 90 mV of threshold magnitude; the VBC diode widened from 10 to 13.5 um so that source and cascode share the margin at ss_hot at the shipped code 22 (12.5 um left the cascode 43 mV, 14 um the source 48 mV, headroom, ss_hot). The biasgen replica switch has its well on VDDA as well.
     - ``headroom`` at every corner and ``make crossings`` at the shipped code
     - yes: least margin 54.2 mV at ss_hot (source; cascode 56.0 mV), 69.3 mV ss_cold, 76.6 mV tt, 100.8 mV ff_cold (headroom, one ``signoff sim`` run each), at least 65.1 mV at the five crossing corners with a switch margin of 120 mV at ff, 85 C, res wcs, code 22 (``make crossings``); the clean-clone figures are in the README
   * - R34
     - With VDDA 1.32 V and VDDD 1.08 V the output stage's PMOS whose input is high sits at VSG 0.24 V and leaks most at ff and 85 C.
     - low
     - The crossing ff, 85 C, VDDA 1.32 V, VDDD 1.08 V is in ``make crossings``, and the latchdrv bench prints the drivers' static VDDA current and the held gate levels.
     - ``make crossings`` (ff_hot_vdda_high), ``latchdrv`` bench
     - yes: at ff, 85 C, VDDA 1.32 V and VDDD 1.08 V the 19 output stages draw 96.4 uA of static VDDA current (0.13 mW), the held low gate sits 0.27 mV above VSSA and the gates cross at 0.16 to 0.20 V (``make crossings``, latchdrv)
   * - R35
     - With VDDA up and VDDD at 0 V both switches of every pair are off, node C charges to about VDDA and the outputs sit at 0 V until VDDD comes up.
     - low
     - The datasheet states the supply order, VDDD with or before VDDA, and what happens otherwise.
     - ``startup`` bench, one run with VDDD 3 us late (``signoff sim signoff/yerix.toml startup --corner ss_hot --at vdddlate=3u``)
     - yes: before VDDD the output sum read 0.10 mV and node C 1,080 mV above VSSA; after VDDD began to rise, full scale was within 1% in 0.98 us, node C within 5 mV in 0.74 us and VBC within 1 mV in 1.12 us (that run)
   * - R36
     - The model makes the SFDR rows but was compared with the transistors only on the static transfer, and on a tone its third harmonic was pessimistic.
     - medium
     - ``make model-check`` runs the model and the transistors on the sine bench's codes at every corner, no mismatch, on a periodic record (``benches/tone.sp``), and writes ``doc/model_check.txt``. The bias recovery is sized on the 15-unit step, whose area the tone's small steps see, instead of the 240-unit step.
     - ``make model-check`` record
     - partly: the third harmonic agrees within 0.6 dB at every corner; the second harmonic, 91.4 to 100.5 dBc on the transistors, misses by 8.4 dB at ss_hot and 7.1 dB at ff_cold, within 5 to 15 dB of both records' even-order floor (``make model-check`` of commit a0519a4); pending as model_tone
   * - R37
     - Yerix's sign-off took 241.5 CPU minutes, with no room left for a second macro within 200.
     - high
     - Cheaper fault_model, operating points without gmin stepping, fewer rejected time points of the step, Gear only where the sine needs it.
     - CPU table of the README, from the clean-clone run; design notes
     - partly: 186.3 CPU minutes for both macros' sign-off (clean-clone CI run of commit acd91c1, at most four simulations at once; 203.0 with eight at once on commit 9657eb7), within 200 but past the 120 aimed at for Yerix; the fault reruns 10 linearity runs in place of 40 model runs and the step integrates at a truncation tolerance of 30; the cause of the gmin stepping is found but the guess that avoids it is not built; pending as cpu_budget
   * - R38
     - A resistance that the two loads share inside the sense loop adds I_FS x R to a load read with one forced current: 0.5 ohm ships Yerix 0.5% high and a 25 ohm part 2% high.
     - medium
     - Each load is read as the slope of the pad voltage between two forced currents at code 0 (1 and 2 mA for Yerix), so the shared return cancels in the load and in the full-scale reading. ``loads`` carries the 0.5 ohm estimate of the shared return (a Metal4 strap of 5.7 squares), and the model and linearity benches read the outputs against the loads' own return. A block run of the model bench that stops short is run again with a smaller largest step (model, tt, sample 8).
     - ``tests/test_trim.py`` (0.5 ohm shared at 100 ohm and 2.04 mA and at 25 ohm and 8.184 mA, slope and single-current readings); ``trim`` bench
     - yes: the slope reading ships within 1.5% at 235, 260 and 285 ohm/sq on both parts, and the single-current reading reads 0.36 to 0.53% low on Yerix and 1.41 to 2.05% low on the 25 ohm part (tests); with the return in the loads the trim bench reads 100.391 ohm on both loads and ships 2.0486 mA at code 16 (trim, tt, 27 C and 1.2 V), and every model run of the four corners completes with it (model, samples 1 to 10)
   * - R39
     - The held-output disturbance of 19 masters grows to about 0.47 LSB with 67 masters, against 0.25 LSB.
     - medium
     - Halve the disturbance per master for the 10-bit version.
     - step bench of the 10-bit version
     - no: the 10-bit version's work (pending as yerix10)
   * - R40
     - A 16 Mohm unit into 25 ohm bows the single-ended transfer by 0.41 LSB.
     - low
     - INL and DNL of the 10-bit version judged on OUTP - OUTN.
     - linearity bench of the 10-bit version
     - no: the 10-bit version's work (pending as yerix10)
   * - R41
     - 8.2 mA through one VDDA and one VSSA pin takes about 7 mV from the cascode margin at ss_hot.
     - low
     - Two VDDA and two VSSA pins in the 10-bit version's package estimate.
     - headroom of the 10-bit version at ss_hot
     - no: the 10-bit version's work (pending as yerix10)
   * - R42
     - The full-scale step overshoots by about 4.4 LSB at ss_hot, with no recorded cause, and four times the cells would take it to about 17.6 LSB of 10 bits.
     - medium
     - Record the cause from the circuit's own runs and halve the overshoot or its time constant.
     - ``step_probe`` (``make probe-step``); the step bench prints ``overshoot_lsb`` and ``overshoot_decay_ns``
     - yes: cause recorded in the design notes (GP pulled node C down through the switch gate while the old switch still conducted, GN lifted it after the new one conducted); the latch driver now overlaps the two edges, and the overshoot fell from 4.56 to 0.68 LSB at ss_hot and from 2.19 to 0.69 LSB at ff_cold (step, every corner, no mismatch)
   * - R43
     - The model's third harmonic sits 2.0 to 2.8 dB above the transistors' and its second 5 to 15 dB below on the sine bench's tone.
     - medium
     - Find the even-order term and bring H2 and H3 within 2 dB before the model judges the 10-bit version.
     - ``make model-check``
     - partly: the transistors' second harmonic of 66.7 to 71.9 dBc was the start of the sine bench's single-pass record (the ideal model on the same pass reads 69.4 dBc); on the periodic tone it reads 91.4 to 100.5 dBc and the model 93.4 to 99.8 dBc, and the third harmonic agrees within 0.6 dB (``make model-check`` of commit a0519a4); the second harmonic's miss stays pending as model_tone
   * - R44
     - The 10-bit version stands nowhere in the pending list.
     - low
     - A pending row ``yerix10`` until its configuration is met.
     - ``signoff/pending``
     - yes: row ``yerix10``
   * - R45
     - The pair check refused 4 of 10 mismatch samples at tt whose nearest code was in limit, because the loads differed by 0.64% rms.
     - high
     - Loads of 30 by 11.26 um, 0.12% rms apart.
     - rows ``trim_refuses_good``, ``fs_trimmed_mismatch``, ``load_pair_spread``
     - yes
