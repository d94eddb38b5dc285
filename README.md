# Yerix

Yerix is an 8-bit, 200 MS/s current-steering transmit DAC for the I and Q baseband paths of a radio on IHP SG13G2. It converts one code every 5 ns into a differential current of 0 to 2.04 mA on each side (8 uA per LSB) into on-chip 100 ohm rppd loads. The four MSBs drive 15 unary cells of 128 uA through row and column thermometer decoding with logic local to each cell, switched in an interleaved, symmetric order. The four LSBs drive binary cells of 8, 16, 32 and 64 uA in the sixteenth site of the 4 by 4 matrix. Full scale is set by a 0.6 V reference forced across a trimmed rppd ladder, and a production trim procedure picks the 5-bit code that the chip's trim store holds. All devices are sg13_lv, on 1.08 to 1.32 V from -40 to 85 C.

```
 VREF 0.6 V --> refgen --IREF--> biasgen --VBP, VBC--> csarray (256 csunit + dummy ring)
 TRIM[4:0] -->  opamp, refpass,                           | C1..C15, B0..B3
                trimladder                                v
 D[7:0] --> yerix_logic: register, row/column decoder, cell logic x16
 RST_N  -->                          | ON[14:0], BIN[3:0]
 CLK ---+                            v
        +--> clkbuf --CLKD--> latchdrv x19 --GP, GN--> swpair x19 --> OUTP, OUTN
                                                                    loads: rppd 100 ohm, ESD, pad
```

## Results

The source and cascode array is drawn (`layout/csarray.tcl`) and passes DRC and LVS, and every bench of `signoff/yerix.toml` simulates its extracted netlist (capacitance only). All other blocks, the decoupling included, are schematic with estimated wire loads. Every supply and ground pin reaches its bench source through the package estimate of `benches/package.inc`. The SFDR rows come from the real-number model (`doc/model.rst`), whose parameters the model bench takes from the transistors at the same corner and sample. Every macro-level bench runs at the trim code that the tester ships for its corner and sample. Each figure comes from the clean-clone run of `.ci/run` on commit 4390430 (named CI run below), whose spec check passed every row of `signoff/csarray.toml` and `signoff/yerix.toml`, and is the worst over the corners and samples of the row.

| Row | Limit | Figure | Run |
|---|---|---|---|
| fs_trimmed: full scale after trim, delivered current | 2.0094 to 2.0706 mA | 2.0298 to 2.0494 mA | trim, CI run, every corner at 27 C and 1.2 V |
| fs_held: trim code held over supply and temperature | 1.9584 to 2.1216 mA | 2.0126 to 2.0603 mA | trim, CI run, every corner at -40 and 85 C, 1.08 and 1.32 V |
| inl: static transfer, 10 mismatch samples | at most 0.75 LSB | 0.133 LSB (sample 5) | linearity, CI run, tt, samples 1 to 10 |
| dnl: static transfer, 10 mismatch samples | at most 0.5 LSB | 0.105 LSB (sample 2) | as inl |
| settling: full-scale step with a different code registered | at most 3 ns | 2.015 ns (ss_hot); 1.742 tt, 1.445 ss_cold, 1.614 ff_cold; the minimum logic delay within 1.3 ps of the nominal | step, CI run, both logic delays |
| sfdr: 10.0098 MHz full-scale tone, model | at least 50 dBc | 66.8 dBc (ss_cold, sample 8) | model, CI run, every corner, samples 1 to 10 |
| power: analog blocks and latch drivers | at most 6 mW | 2.99 mW | sine, CI run, tt |
| function_typical: 256-code ramp | at most 1 LSB | 0.021 LSB | ramp, CI run, tt |
| function_corners: clocked sine | at most 1 LSB | 0.011 LSB (ss_cold) | sine, CI run |
| loop_phase_margin, codes 0 and 31 | at least 60 deg | 84.5 deg (ss_hot) | loop, CI run |
| loop_gain_margin | at least 10 dB | 15.4 dB (ff_cold) | loop, CI run |
| startup | at most 10 us | 2.84 us (ss_hot) | startup, CI run, every corner |
| model_agreement: model against transistors, 256 codes | at most 0.25 LSB | 0.0120 LSB (sample 6) | linearity, CI run, tt, samples 1 to 10 |
| logic_bench: failures of the self-checking bench around the model | 0 | 0 of 3697 checks | logic, CI run |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 of 23 checks | logic, CI run |
| logic_setup_slack, slow and fast, 5% derate | at least 0 ns | 0.660 ns (slow) | flow, CI run |
| logic_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.265 ns (fast, minimum output delay) | flow, CI run |
| logic_routed: route and DRC violations | 0 | 0 (the 15 chip-wide density and fill rules are counted apart) | flow, CI run |
| array_dnl: drawn array's cell currents | at most 0.5 LSB | 0.092 LSB (sample 1) | array, CI run, tt samples 1 to 10, extracted |
| headroom (project row): least VSD - VDSAT at full scale | at least 50 mV | 54.2 mV (ss_hot, source; cascode 56.0 mV) | headroom, CI run |
| kick (project row): wrong-way excursion of a full-scale step | at most 200 mV | 11.5 mV (ss_cold); 8.41 tt, 6.99 ss_hot, 7.29 ff_cold | step, CI run |
| sfdr_stretch | at least 56 dBc | 66.8 dBc (ss_cold, sample 8) | model, CI run |
| glitch (stretch): 127 to 128 differential area | at most 5 pV s | 0.31 pV s (ss_cold) | glitch, CI run, every corner |
| logic_power (reported): OpenROAD estimate | | 0.156 mW, fast corner only | flow, CI run |

The step bench of the same run also reads the overshoot of the full-scale step, 0.395 to 0.698 LSB on the rise and 0.403 to 0.706 LSB on the fall with a decay of 0.50 to 0.59 ns (4.56 LSB at ss_hot before the latch driver overlapped its gate edges, see the design notes); the held-output disturbance when the latch masters follow a different next code, 0.105 LSB at ff_cold, 0.069 LSB at tt and 0.034 to 0.037 LSB at the ss corners, against the plan's 0.1 LSB (pending as held_output); the droop of VDDA - VSSA at the array, 18.4 to 38.4 mV, and of VDDD - VSSD at the latches, 8.1 to 20.8 mV; and the recovery of VBC and VBP to 0.1 LSB of full scale after the last step, 0.79 to 1.09 ns. The shipped trim codes of that run are 16 at tt, 22 at ss_cold and ss_hot and 8 at ff_cold, and 7 to 25 over the model's mismatch samples.

The model's SFDR figures stand on its agreement with the transistors on the static transfer (model_agreement) and have not yet been compared with the transistors on a tone (design review R36, pending as model_tone). They moved from 53.5 dBc at worst in an earlier clean-clone run to 66.0 dBc (commit 974174c) and 66.8 dBc now, after the model bench's new extraction, which reads each cell at both ends of the transfer and adds each cell's own output capacitance back to its channel current.

The settling row was the open design problem of the previous circuit: the two supply domains rang against each other through their package leads, and a switch gate held on VSSD carried the ring into node C and out of the output current (design review R26). The latch drivers' output stages now run on VDDA and VSSA, and the leaf block `decap` (209 pF of thin-oxide MOS damped by 2.06 ohm of rppd) returns the gate charge inside the analog domain. Every macro-level bench runs at the trim code that the tester ships for its corner and sample (code 16 at tt, 22 at the ss corners, 8 at ff_cold with no mismatch) and prints it as `trim_code`; each run finds it from one operating point at 27 C and 1.2 V and the ladder's ratio law, and the trim bench fails where that pick differs from the whole procedure's. `signoff/pending` lists every row and part that is not met or not built.

The crossing corners of the plan are run by `make crossings` and recorded in `doc/crossings.txt`, at the shipped trim code. The loop, the reference, the latch driver and the project row headroom hold at all five, the headroom by 65.1 mV at least (ff, 85 C, 1.08 V), and the switch keeps 120 mV of margin at ff, 85 C with res wcs and code 22. With VDDA at 1.32 V and VDDD at 1.08 V (ff, 85 C) the 19 output stages draw 155 uA of static VDDA current, against 96.4 uA before their PMOS was widened for the step overshoot, and the gates of a weight-1 cell cross at 0.64 V, where both switches are briefly off (latchdrv, `make crossings`).

A start-up with VDDD 3 us late is run once by `signoff sim signoff/yerix.toml startup --corner ss_hot --at vdddlate=3u`: before VDDD comes up both switches of every pair are off, node C sits at VDDA and the output sum at 0.1 mV; once VDDD rises, full scale is within 1% in 0.98 us, node C within 5 mV in 0.74 us and VBC within 1 mV in 1.11 us. The datasheet therefore asks for VDDD with or before VDDA.

## CPU time

The CI run of commit 4390430 took 2,800 s of wall time on 8 cores, from the package installation to the verdict, and 196.4 CPU minutes (195.3 minutes of user and 1.1 of system time of `.ci/run` and every process it waited for, as its last lines print). Other simulations ran on the same machine for part of that time. That is within the 200 CPU minutes for both macros, and on a 2-core machine the run would take about 100 minutes, within the 120 that CI allows. It is still past the 120 CPU minutes aimed at for Yerix alone, and `signoff/pending` holds that as cpu_budget. The table below is read from the run's sign-off folders by `tools/cpu_table.py`: each run's time runs from its command file to the last file it wrote. Every run is one ngspice thread, but up to eight runs shared the machine, so these are wall times of loaded runs and an upper bound on their CPU time. A fault's runs are counted one by one.

| Configuration | Bench or check | Runs | CPU minutes |
|---|---|---|---|
| csarray | array | 10 | 3.0 |
| csarray | drc | 1 | 0.2 |
| csarray | fault fault_layout | 1 | 0.1 |
| csarray | lvs | 1 | 0.1 |
| csarray | pex | 1 | 0.1 |
| yerix | fault fault_logic | 1 | 0.1 |
| yerix | fault fault_loop | 4 | 0.2 |
| yerix | fault fault_model | 10 | 24.3 |
| yerix | flow | 1 | 1.7 |
| yerix | glitch | 4 | 9.8 |
| yerix | headroom | 4 | 4.7 |
| yerix | linearity | 10 | 27.9 |
| yerix | logic | 1 | 0.1 |
| yerix | loop | 4 | 0.2 |
| yerix | model | 40 | 42.9 |
| yerix | ramp | 1 | 20.5 |
| yerix | sine | 4 | 38.4 |
| yerix | startup | 4 | 9.1 |
| yerix | step | 4 | 19.1 |
| yerix | trim | 20 | 12.3 |
| all | | | 214.8 |

Against the clean-clone run of commit 974174c (240.4 minutes by the same table), the planted model fault now reruns the 10 linearity runs of model_agreement in place of the 40 model runs of the SFDR row (24.3 minutes against 42.4), and the step and headroom decks integrate at a truncation tolerance of 30 (step 19.1 minutes against 28.7). The model bench costs about 64 s a run by this table. Its two operating points, at 27 C and 1.2 V for the shipped trim code and at the corner, both go through gmin stepping and took about 22 CPU s of each run in the run of commit 974174c. The sine (about 10 minutes a run) keeps Gear, because a looser tolerance stopped it at ff_cold. The design notes record each attempt and its before and after figures.

## Using it

These commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim, the model and the array layout, runs every bench once at tt (`signoff sim`), and draws the plots in `doc/plots/` |
| `make model` | compiles the real-number model with Verilator into `build/model/` |
| `make flow` | takes the logic through the OpenROAD flow into `build/flow/` |
| `make datasheet` | writes `doc/datasheet.rst` from the last sign-off run; name that run with `RUN="..."` |
| `make test` | runs the Python tests, then the whole sign-off of both configurations, `signoff/csarray.toml` and `signoff/yerix.toml` |
| `make layout` | draws the source array with Magic into `build/layout/` (`layout/csarray.tcl`) |
| `make crossings` | runs each block's shortest bench at the crossing corners and writes the record, failures included, to `doc/crossings.txt` |
| `make generated` | rewrites the generated netlists, the layout script, the stimulus and the shipped-trim control lines (`benches/shipped_trim.inc`, `benches/array_trim.inc`) from `tools/` and fails if they differ from the committed files |

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator (for d_cosim through ngspice's `vlnggen`, and for the model), Icarus Verilog (the logic testbenches), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row at every corner, and its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `yerix_analog.spice` is the analog top level with its wire estimates |
| `layout/` | the Magic script of the drawn source array, written with `cells/csarray.spice` from one unit map |
| `rtl/` | the logic in SystemVerilog, and the one-vector wrapper for d_cosim |
| `model/` | the real-number model around the logic, and its run harness |
| `flow/` | the OpenROAD flow script of the logic, its configuration and constraints |
| `benches/` | ngspice decks, their Python post scripts, the command benches (trim, linearity, model, logic, flow), the logic testbenches, the package estimate and the crossing corners |
| `yerix/` | measurement code, the trim procedure (`yerix/trim.py`) and the model's parameters, runs and spectrum (`yerix/model.py`) |
| `tools/` | generators of the netlists, layout script and stimulus, the plots, the datasheet and the CPU table |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design notes, the design review, the logic, the model, the crossing record and the plots |

## Trim

The tester trims each part once at 27 C and 1.2 V, from the pins alone, and the chip's trim store then holds the chosen code as the static input TRIM[4:0]. The procedure is `trim_at_pins` in `yerix/trim.py`, and `python3 -m yerix.trim` runs it on readings that you type in.

Each output pad takes two contacts: a force contact, which carries the forced current, and a sense contact to the voltmeter. The voltmeter's low side senses the VSSA pad. No current flows in a sense contact, so neither its resistance nor the drop of the forced current in the force contact enters a reading. With force and sense on one contact, 5 ohm of contact resistance reads 105 ohm and ships a part 5% high. A reading against the tester's ground instead of the VSSA pad carries the drop of the VSSA current in the package, which reads 0.44% low (trim, tt, 27 C and 1.2 V).

| Pin | Connection |
|---|---|
| OUTP, OUTN | force contact to the current source, sense contact to the voltmeter |
| VSSA | ground return, and a sense contact to the voltmeter's low side |
| TRIM[4:0] | the trim code of each reading |
| D[7:0], CLK | the DAC code of each reading, registered before it is read |

The tester takes these readings. The forced currents are the target full scale rounded to one significant figure and half of it (1 and 2 mA for Yerix, 4 and 8 mA for a part of 8.184 mA and 25 ohm loads).

| Step | TRIM | DAC code | Forced | Read | Gives |
|---|---|---|---|---|---|
| 1 | 5 | 0 | 1 mA, then 2 mA into OUTP | OUTP | load of OUTP, the slope of the two voltages |
| 2 | 5 | 255 | 1 mA, then 2 mA into OUTN | OUTN | load of OUTN, the slope of the two voltages |
| 3 | 5, 18, 25 | 255 | none | OUTP | full scale at each code, over the OUTP load |
| 4 | chosen | 255 | none | OUTP | confirmation, over the OUTP load |

In each load reading the DAC's own current flows on the other side, so the pad carries the forced current alone. The two loads return to the VSSA pad through a shared Metal4 strap (0.5 ohm estimated, in the schematic of `loads`), and the whole full-scale current flows in it during every reading. A load is therefore read as the slope of the pad voltage between the two forced currents, which gives the load plus the shared return and leaves out the drop of the DAC current. The full-scale reading at code 255 is the full scale times the same sum, so the shared return cancels. A load read from one forced current equal to the full scale would read 101 ohm with 0.5 ohm shared and ship Yerix about 0.5% high, and a part with 25 ohm loads and 8.184 mA about 2% high. The pair check cannot see this offset, because both loads carry it. The loads are rppd like the ladder, so dividing by the measured load takes the sheet resistance out of the full-scale reading. Every full-scale reading is divided by the OUTP load, the load of its own side, and the OUTN load serves only to check it. The two loads must agree within 0.5%, because the rppd range alone allows plus or minus 10% and a contact that loses 15% of the forced current at 286 ohm/sq reads 93.5 ohm, inside that range, and would ship the part 15% low.

The law of the ladder makes 1/FS a straight line in the code, and that line is fitted through the three readings. Codes 5, 18 and 25 give every TRIM bit its own pattern, so a swapped bit order either breaks the rise of the readings with the code or leaves a residual of at least 1.1 steps. The chosen code is the one whose predicted full scale is nearest 2.04 mA, and where the target lies past either end of the range the end code (0 or 31) is chosen and judged like any other.

You must state the tester's accuracy of a full-scale reading (`accuracy`, as a fraction). It is taken off the 1.5% limit as a guard band, and the part is accepted when its confirmation reads within 2.04 mA plus or minus (1.5% less the accuracy). The accuracy must be 0.69% or better, because the window left must hold half a trim step at code 31 (0.81%), so that a part trimmed to the nearest code is never rejected by an exact meter. Random meter error shows in the load pair, the residual and the confirmation, and a meter much noisier than stated is rejected there. A systematic error of the forced current cannot be seen from the pins, and the guard band covers it only up to the stated accuracy.

| Reject | Usual cause |
|---|---|
| stated tester accuracy above 0.69%, negative or not a number | the tester is not fit to trim |
| a reading, the forced current or the target missing, not a number, not finite or not positive | meter or handler fault |
| a load outside 85.9 to 115.1 ohm (the rppd range and 5%, scaled with the nominal load) | open or lossy force contact |
| forced currents not positive, or the second not above the first | tester set-up fault |
| loads more than 0.5% apart | part of the forced current lost at one pad |
| identical readings | meter stuck |
| readings that do not rise with the code | TRIM not reaching the part, garbled readings |
| 1/FS slope not negative, or outside its window | readings in the wrong unit, a swapped bit order |
| 1/FS residual above 0.25 steps | garbled readings, a noisy meter, swapped TRIM bits |
| fitted line with a non-positive full scale | garbled readings |
| confirmation more than 0.5% from the prediction | the chosen code misread, a swapped bit order |
| confirmation outside the limit less the guard band | the part cannot be trimmed into the window |
| end code (0 or 31) outside the limit less the guard band | the target lies outside the trim range |

### Worked example

These are the voltages of the trim bench at tt, 27 C and 1.2 V, whose loads carry 0.5 ohm of shared return (trim, tt, no mismatch, one `signoff sim` run). The loads read 101.287 mV at 1 mA and 201.678 mV at 2 mA on both pads, which is 100.39 ohm each. With the three full-scale readings alone, the command picks the code and asks for its confirmation:

```
$ python3 -m yerix.trim --accuracy 0.005 --outp-load 0.101287 0.201678 --outn-load 0.101287 0.201678 \
      5=0.180074 18=0.211100 25=0.232715
trim: OUTP voltage at trim code 16: no reading
```

You then read OUTP at code 16 and run it again with that reading added:

```
$ python3 -m yerix.trim --accuracy 0.005 --outp-load 0.101287 0.201678 --outn-load 0.101287 0.201678 \
      5=0.180074 18=0.211100 25=0.232715 16=0.205661
code 16, predicted 2.0486 mA, read 2.0486 mA, loads 100.39 and 100.39 ohm, residual 0.003 steps
```

For a part of another full scale, give `--target` (mA) and `--load` (nominal load in ohm). The forced currents follow the target unless you set them with `--force`.

### Trim bench

The trim bench runs this procedure through ngspice at 27 C and 1.2 V, every reading an operating point of the static signal path at its own trim and DAC code, with a stated accuracy of 0.5%. Its force and sense contacts are 3 ohm resistors in the deck, and the voltmeter's low side senses the die's VSSA node through a third. It then takes the operating point at each supply and temperature of the row with the code held, because TRIM is static and the part settles there after any power-up (the start-up bench covers the way there). The rows take the current that the part delivers, the summed drain current of the OUTP switches at code 255 (`fs_trim_ma`, `fs_hold_ma`), and the tester's reading (`tester_fs_ma`) and both loads (`load_outp_ohm`, `load_outn_ohm`) are printed beside it. At every corner the tester's reading matches the delivered current to 0.01 uA (trim, every corner, `signoff sim`, 20 runs of 32 to 46 CPU s, 805 CPU s in all). The previous procedure read against the bench ground, 0.44% low at tt and 0.37% low at ss_cold, where it picked code 23 and shipped 2.0589 mA against 2.0301 mA at code 22 now (trim, ss_cold, 27 C and 1.2 V). With the 0.5 ohm of shared return in the loads the procedure reads both loads at 100.391 ohm, the 99.89 ohm rppd and the return, picks code 16 and reads 2.0486 mA, the delivered current, as it did without the return (trim, tt, 27 C and 1.2 V).

## Documents

- `doc/datasheet.rst`: the integrator's guide with every row's figure, written by `tools/datasheet.py` from the template `doc/datasheet.rst.in` and the sign-off run's `spec/values.csv`.
- `doc/model.rst`: the real-number model, its equations, parameters and block runs.
- `doc/design_notes.rst`: departures from the block plan, and every design failure with its cause and fix.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/logic.rst`: the logic, the switching order, the latch drivers and the clock buffer.
- `doc/crossings.txt`: the record of `make crossings`.
- `doc/plots/`: INL and DNL of the static transfer, the full-scale step and the start-up, at tt on the extracted array, and the model's spectrum at its worst corner and sample, drawn by `tools/plots.py` from the run folders of the sign-off run named in the results, and the array layout (`tools/plot_csarray.py`).
