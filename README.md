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

The source and cascode array is drawn (`layout/csarray.tcl`) and passes DRC and LVS, and every bench of `signoff/yerix.toml` simulates its extracted netlist (capacitance only). All other blocks, the decoupling included, are schematic with estimated wire loads. Every supply and ground pin reaches its bench source through the package estimate of `benches/package.inc`. The SFDR rows come from the real-number model (`doc/model.rst`), whose parameters the model bench takes from the transistors at the same corner and sample. Every macro-level bench runs at the trim code that the tester ships for its corner and sample. Each figure comes from the clean-clone run of `.ci/run` on commit 31ede20 (named CI run below) and is the worst over the corners and samples of the row. Its spec check passed every row of `signoff/csarray.toml` (SIGNOFF PASS) and every row of `signoff/yerix.toml` but master_setup, which stands in `signoff/pending` (SIGNOFF OPEN).

| Row | Limit | Figure | Run |
|---|---|---|---|
| fs_trimmed: full scale after trim, delivered current | 2.0094 to 2.0706 mA | 2.0298 to 2.0495 mA | trim, CI run, every corner at 27 C and 1.2 V |
| fs_held: trim code held over supply and temperature | 1.9584 to 2.1216 mA | 2.0126 to 2.0603 mA | trim, CI run, every corner at -40 and 85 C, 1.08 and 1.32 V |
| inl: static transfer, 10 mismatch samples | at most 0.75 LSB | 0.133 LSB (sample 5) | linearity, CI run, tt, samples 1 to 10 |
| dnl: static transfer, 10 mismatch samples | at most 0.5 LSB | 0.105 LSB (sample 2) | as inl |
| settling: full-scale step with a different code registered | at most 3 ns | 1.981 ns (ss_hot); 1.734 tt, 1.464 ss_cold, 1.616 ff_cold; the minimum logic delay within 0.6 ps of the nominal | step, CI run, both logic delays |
| sfdr: 10.0098 MHz full-scale tone, model | at least 50 dBc | 66.9 dBc (ff_cold, sample 8) | model, CI run, every corner, samples 1 to 10 |
| power: analog blocks and latch drivers | at most 6 mW | 2.99 mW | sine, CI run, tt |
| function_typical: 256-code ramp | at most 1 LSB | 0.021 LSB | ramp, CI run, tt |
| function_corners: clocked sine | at most 1 LSB | 0.011 LSB (ss_cold) | sine, CI run |
| loop_phase_margin, codes 0 and 31 | at least 60 deg | 84.5 deg (ss_hot) | loop, CI run |
| loop_gain_margin | at least 10 dB | 15.4 dB (ff_cold) | loop, CI run |
| startup | at most 10 us | 2.84 us (ss_hot) | startup, CI run, every corner |
| model_agreement: model against transistors, 256 codes | at most 0.25 LSB | 0.0119 LSB (sample 6) | linearity, CI run, tt, samples 1 to 10 |
| logic_bench: failures of the self-checking bench around the model | 0 | 0 of 3697 checks | logic, CI run |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 of 23 checks | logic, CI run |
| logic_setup_slack, slow and fast, 5% derate | at least 0 ns | 0.660 ns (slow) | flow, CI run |
| logic_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.265 ns (fast, minimum output delay) | flow, CI run |
| logic_routed: route and DRC violations | 0 | 0 (the 15 chip-wide density and fill rules are counted apart) | flow, CI run |
| array_dnl: drawn array's cell currents | at most 0.5 LSB | 0.092 LSB (sample 1) | array, CI run, tt samples 1 to 10, extracted |
| headroom (project row): least VSD - VDSAT at full scale | at least 50 mV | 54.2 mV (ss_hot, source; cascode 55.9 mV) | headroom, CI run |
| kick (project row): wrong-way excursion of a full-scale step | at most 200 mV | 11.3 mV (ss_cold); 8.34 tt, 6.93 ss_hot, 7.22 ff_cold | step, CI run |
| register_setup (project row): D before the rising CLK pin edge at the input register, transistors | at most 4.0 ns | 0.081 ns (ss_cold); 0.050 tt, 0.074 ss_hot, 0.035 ff_cold | setup_hold, CI run |
| register_hold (project row): D after the rising CLK pin edge | at most 1.0 ns | 0.132 ns (ss_cold); 0.085 tt, 0.125 ss_hot, 0.056 ff_cold | setup_hold, CI run |
| master_setup (project row): ON and BIN before the falling CLK pin edge at the latch masters | at most 0.5 ns | **0.937 ns (ss_cold), 0.744 ss_hot, missed and pending**; 0.478 tt, 0.313 ff_cold | setup_hold, CI run |
| sfdr_stretch | at least 56 dBc | 66.9 dBc (ff_cold, sample 8) | model, CI run |
| glitch (stretch): 127 to 128 differential area | at most 5 pV s | 0.31 pV s (ss_cold) | glitch, CI run, every corner |
| logic_power (reported): OpenROAD estimate | | 0.156 mW, fast corner only | flow, CI run |
| trim_refuses_good (project row): mismatch samples refused although their nearest code is in limit | 0 | 0 of 10 | trim, CI run, tt samples 1 to 10 |
| fs_trimmed_mismatch (project row): full scale that the procedure ships on each mismatch sample | 2.0094 to 2.0706 mA | 2.0303 to 2.0524 mA, every sample at its nearest code | trim, CI run, tt samples 1 to 10 |
| load_pair_spread (project row): difference of the OUTP and OUTN loads, rms | at most 0.125% | 0.120% | load_pair, CI run, tt samples 1 to 200 |

The step bench of the same run also reads the overshoot of the full-scale step, 0.370 to 0.720 LSB on the rise and 0.377 to 0.728 LSB on the fall with a decay of 0.46 to 0.61 ns (4.56 LSB at ss_hot before the latch driver overlapped its gate edges, see the design notes); the held-output disturbance when the latch masters follow a different next code, 0.105 LSB at ff_cold, 0.068 LSB at tt and 0.033 to 0.037 LSB at the ss corners, against the plan's 0.1 LSB (pending as held_output); the droop of VDDA - VSSA at the array, 18.5 to 38.4 mV, and of VDDD - VSSD at the latches, 8.1 to 20.8 mV; and the recovery of VBC and VBP to 0.1 LSB of full scale after the last step, 0.79 to 1.09 ns. The shipped trim codes of that run are 16 at tt, 22 at ss_cold and ss_hot and 8 at ff_cold, and 7 to 25 over the model's mismatch samples.

The model's SFDR figures stand on its agreement with the transistors on the static transfer (model_agreement) and on a tone: `make model-check` runs both on the sine bench's 64 codes at every corner with no mismatch, and its record `doc/model_check.txt` (commit a0519a4) puts the model's third harmonic within 0.6 dB of the transistors' at every corner. The second harmonic, 91.4 to 100.5 dBc below the tone on the transistors, misses by up to 8.4 dB (pending as model_tone, see `doc/model.rst`). The model's bias recovery is now sized on a 15-unit step, because the 240-unit step over-read the disturbance of the tone's small steps and made the model's third harmonic 4 to 13 dB pessimistic.

The latch masters need 0.937 ns of select setup at ss_cold against the plan's 0.5 ns (master_setup, pending). The routed logic's latest output comes 1.340 ns after the rising edge at the flow's slow corner, so the part as routed keeps 0.22 ns before the falling edge.

The settling row was the open design problem of the previous circuit: the two supply domains rang against each other through their package leads, and a switch gate held on VSSD carried the ring into node C and out of the output current (design review R26). The latch drivers' output stages now run on VDDA and VSSA, and the leaf block `decap` (209 pF of thin-oxide MOS damped by 2.06 ohm of rppd) returns the gate charge inside the analog domain. Every macro-level bench runs at the trim code that the tester ships for its corner and sample (code 16 at tt, 22 at the ss corners, 8 at ff_cold with no mismatch) and prints it as `trim_code`; each run finds it from one operating point at 27 C and 1.2 V and the ladder's ratio law, and the trim bench fails where that pick differs from the whole procedure's. `signoff/pending` lists every row and part that is not met or not built.

The crossing corners of the plan are run by `make crossings` and recorded in `doc/crossings.txt`, at the shipped trim code. The loop, the reference, the latch driver and the project row headroom hold at all five, the headroom by 65.1 mV at least (ff, 85 C, 1.08 V), and the switch keeps 120 mV of margin at ff, 85 C with res wcs and code 22. With VDDA at 1.32 V and VDDD at 1.08 V (ff, 85 C) the 19 output stages draw 155 uA of static VDDA current, against 96.4 uA before their PMOS was widened for the step overshoot, and the gates of a weight-1 cell cross at 0.64 V, where both switches are briefly off (latchdrv, `make crossings`).

A start-up with VDDD 3 us late is run once by `signoff sim signoff/yerix.toml startup --corner ss_hot --at vdddlate=3u`: before VDDD comes up both switches of every pair are off, node C sits at VDDA and the output sum at 0.1 mV; once VDDD rises, full scale is within 1% in 0.98 us, node C within 5 mV in 0.74 us and VBC within 1 mV in 1.11 us. The datasheet therefore asks for VDDD with or before VDDA.

## CPU time

The CI run of commit 31ede20 took 6,224 s of wall time on 8 cores, from the package installation to the verdict, and 306.1 CPU minutes (304.3 minutes of user and 1.8 of system time of `.ci/run` and every process it waited for, as its last lines print). That is past the 200 CPU minutes for both macros, and `signoff/pending` holds it as cpu_budget. On a 2-core machine of the same speed the run would take about 155 minutes, past the 120 that CI allows.

The machine of this run is slower than that of the earlier runs. Its ten linearity runs took 23,210 Newton iterations each, as before (23,226 in the run of commit 9657eb7), but 33.9 minutes of analysis time in all against 20.7 in the CI run of commit acd91c1, and sample 1 took 176.5 s alone on this machine against 123 to 128 s alone on the earlier one. Scaled by the linearity runs (34.8 against 21.3 minutes), the 335.4 minutes of the table below are about 205 minutes of the earlier machine, against 205.8 for commit acd91c1. The trim bench's ten mismatch samples and the load_pair bench add about 3 of them, net of the trim bench's tester runs, which now take one operating point and one DC sweep in place of eight operating points, and the glitch deck's smaller gmin steps about 1.

`make test` runs the sign-off with at most four simulations at once (`SIGNOFF_JOBS`). The run of commit 9657eb7 ran eight at once and took 203.0 CPU minutes, past the 200: each linearity run took the same Newton iterations as alone, but 155 to 188 s of analysis time against 123 to 128 s alone (linearity, tt, samples 1 and 2).

The table below is read from the run's sign-off folders by `tools/cpu_table.py`: each run's time runs from its command file to the last file it wrote. Every run is one ngspice thread, but up to four runs shared the machine, so these are wall times and an upper bound on their CPU time. A fault's runs are counted one by one; the ten linearity runs of fault_model count 66.8 minutes by this table, while ngspice's own analysis time in their logs adds up to 34.1 minutes; the difference was not traced.

| Configuration | Bench or check | Runs | CPU minutes |
|---|---|---|---|
| csarray | array | 10 | 3.4 |
| csarray | drc | 1 | 0.3 |
| csarray | fault fault_layout | 1 | 0.1 |
| csarray | lvs | 1 | 0.2 |
| csarray | pex | 1 | 0.2 |
| yerix | fault fault_logic | 1 | 0.1 |
| yerix | fault fault_loop | 4 | 0.5 |
| yerix | fault fault_model | 10 | 66.8 |
| yerix | flow | 1 | 2.5 |
| yerix | glitch | 4 | 13.6 |
| yerix | headroom | 4 | 7.6 |
| yerix | linearity | 10 | 34.8 |
| yerix | load_pair | 200 | 1.0 |
| yerix | logic | 1 | 0.1 |
| yerix | loop | 4 | 0.3 |
| yerix | model | 40 | 55.2 |
| yerix | ramp | 1 | 31.3 |
| yerix | setup_hold | 4 | 3.2 |
| yerix | sine | 4 | 54.0 |
| yerix | startup | 4 | 13.1 |
| yerix | step | 4 | 26.9 |
| yerix | trim | 30 | 20.2 |
| all | | | 335.4 |

The model bench costs about 83 s a run by this table, and most of it is the 33 ns block run and two operating points, both in gmin stepping. The sine (about 13 minutes a run) keeps Gear, because a looser tolerance stopped it at ff_cold. The trim bench's 30 runs are 16 hold runs of about 26 s, ten mismatch samples of 35 to 42 s and four tester runs of 52 to 72 s (CPU time that the bench prints). The design notes record each attempt at the CPU time and its before and after figures.

## Using it

### Set-up

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator (for d_cosim through ngspice's `vlnggen`, and for the model), Icarus Verilog (the logic testbenches), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, Python 3.11 or later, and `signoff`, the sign-off command of this workplace. Install the Python packages of `requirements.txt` (numpy, scipy, matplotlib and pytest) with

```
$ python3 -m pip install -r requirements.txt
```

The datasheet reads the size of the drawn array with KLayout's own Python module (`klayout`), which comes with KLayout, and falls back on the size that Magic prints.

### First run

Run `make` in a fresh clone. It builds the logic for d_cosim (`build/logic/`), the real-number model (`build/model/`) and the array layout (`build/layout/`), and writes the output of the compilers and of Magic to a log in each folder (`build/layout/magic.log` for Magic). It then runs every bench of `signoff/yerix.toml` and `signoff/csarray.toml` once at tt with no mismatch, one bench after another, each with `signoff sim` into its own folder `build/characterise/BENCH/`, beside its log `BENCH.log` and exit status `BENCH.status`. It draws the plots into `build/plots/` and ends with a summary of every row's figure against its limit.

A whole `make` on a fresh clone of commit acd91c1 took 42 minutes of wall time and 43.8 CPU minutes on an 8-core machine, beside a CI run; the 256-code ramp took 18 of those minutes, the sine 8 and the step 4. Set `JOBS=N` to give each `signoff sim` N cores, where a bench has more than one run.

Each bench prints one line when it starts, then the lines of `signoff sim`: the figures of each run, each row's verdict, and the netlists simulated. These are the first benches of the `make` of that fresh clone:

```
characterise: bench 1 of 16, loop (signoff/yerix.toml), started at 00:41:32
    loop tt: pm_code0_deg=85.556, pm_code31_deg=87.844, gm_code0_db=22.401, gm_code31_db=22.212, phase_margin_deg=85.556, gain_margin_db=22.212
    row loop_phase_margin, met on the schematic: 85.5557 deg (at least 60) at tt
    row loop_gain_margin, met on the schematic: 22.2118 dB (at least 10) at tt
    Not a sign-off. Schematic of opamp, refpass, trimladder, biasgen; runs in build/characterise/loop/spec
characterise: bench 2 of 16, refgen_dc (signoff/yerix.toml), started at 00:41:34
    refgen_dc tt: iref0_ua=13.337, iref16_ua=16.093, iref31_ua=19.976, top_error_mv=0.55161, supply16_ua=42.082, turnaround_margin_mv=59.921
    Not a sign-off. Schematic of biasgen, opamp, refpass, trimladder; runs in build/characterise/refgen_dc/spec
characterise: bench 3 of 16, latchdrv (signoff/yerix.toml), started at 00:41:39
```

The summary follows the plots. This one ended the `make` of that fresh clone (rows left out at the dots):

```
Summary of build/characterise (characterisation)
Benches: 16, of which 0 failed or did not run, in 42 minutes
  Row                Limit                Figure            Where                                      Status
  fs_trimmed         2.0094 to 2.0706 mA  2.049 mA          tt temp=27 vdd=1.2                         met
  fs_held            1.9584 to 2.1216 mA  2.036 to 2.06 mA  tt temp=85 vdd=1.08, tt temp=-40 vdd=1.32  met
  inl                at most 0.75 LSB     0.004 LSB         tt (no mismatch)                           met
  dnl                at most 0.5 LSB      0.00317 LSB       tt (no mismatch)                           met
  ...
  headroom           at least 50 mV       76.56 mV          tt                                         met
  kick               at most 200 mV       8.41 mV           tt                                         met
  register_setup     at most 4 ns         0.0503 ns         tt                                         met
  register_hold      at most 1 ns         0.0847 ns         tt                                         met
  master_setup       at most 0.5 ns       0.4783 ns         tt                                         met
  array_dnl          at most 0.5 LSB      1.138e-09 LSB     tt (no mismatch)                           met
  held_output        at most 0.1 LSB      0.0691 LSB        tt                                         met
Pending in signoff/pending: held_output, model_tone, first_run, trim_offset_tester, cpu_budget, yerix10
summary: every bench ran, and every row is met, reported or pending
```

A failed bench does not stop `make`. Its log stays in `build/characterise/`, the next bench runs, and the summary lists the failure. The summary has one line a row, with the limit, the worst figure at tt, where it was read and its status: met, missed, pending (the row stands in `signoff/pending`), reported (no limit) or no value. Rows that the sign-off judges over mismatch samples are shown at tt without mismatch, marked "(no mismatch)". The held output follows, against the plan's limit, which no locked row holds yet (pending as held_output), and then the keys of `signoff/pending`. `make` ends with status 0 when every bench ran and every row is met, reported, a stretch goal or pending. It ends non-zero, after the summary, when a bench could not run or one of its runs failed, a row missed that is not pending, a row got no value, or a plot could not be drawn. A bench that cannot start at all, such as a name in `BENCHES` that no configuration holds, or one that a failed build left without a run, is counted as failed.

### Commands

| Command | What it does |
|---|---|
| `make` | builds the logic, the model and the layout, runs every bench at tt, draws the plots in `build/plots/` and prints the summary |
| `make logic` | builds the logic's d_cosim library into `build/logic/`, with the compiler's output in `build/logic/vlnggen.log` |
| `make model` | compiles the real-number model with Verilator into `build/model/`, with its output in `build/model/verilator.log` |
| `make layout` | draws the source array with Magic into `build/layout/` (`layout/csarray.tcl`) and prints its size; Magic's output goes to `build/layout/magic.log` |
| `make characterise` | runs every bench at tt into `build/characterise/`, as `make` does, without the plots and the summary |
| `make summary` | prints the summary of `build/characterise/` again |
| `make plots` | draws the plots of `build/characterise/` into `build/plots/` |
| `make doc-plots RUN="..." SIGNOFF_RUN=FOLDER` | draws the plots of a sign-off run folder (default `build/signoff`) into `doc/plots/`, each titled with the run's name |
| `make datasheet RUN="..." SIGNOFF_RUN=FOLDER` | writes `doc/datasheet.rst` from `doc/datasheet.rst.in` and the figures of that sign-off run |
| `make flow` | takes the logic through the OpenROAD flow into `build/flow/` |
| `make test` | runs the Python tests, then the whole sign-off of both configurations, `signoff/csarray.toml` and `signoff/yerix.toml` |
| `make crossings` | runs each block's shortest bench at the crossing corners and writes the record, failures included, to `doc/crossings.txt` |
| `make model-check` | runs the model bench and the tone bench (`benches/tone.sp`) at tt, ss_cold, ss_hot and ff_cold with no mismatch, four runs at once (about 12 minutes), and writes the harmonics of the model and the transistors side by side to `doc/model_check.txt` |
| `make probe-step` | runs the full-scale step with the switch nodes probed at ss_hot and ff_cold into `build/probe_step/` |
| `make generated` | rewrites the generated netlists, the layout script, the stimulus and the shipped-trim control lines (`benches/shipped_trim.inc`, `benches/array_trim.inc`) from `tools/` and fails if they differ from the committed files |
| `make clean` | removes the builds, the characterisation, the plots and `build/signoff/` |

The plots in `doc/plots/` and the figures of the datasheet come from one sign-off run, whose name you give. After `make test`, or after the two sign-off runs alone, write them with

```
$ make doc-plots datasheet RUN="the sign-off run of commit $(git describe --always --dirty)"
```

These commands serve while you work on one block:

| Command | What it does |
|---|---|
| `signoff sim signoff/yerix.toml BENCH --corner tt --samples 0 --out build/NAME` | runs one bench at one corner with no mismatch and prints its figures |
| `signoff run signoff/yerix.toml` | runs the whole sign-off of one configuration into `build/signoff/yerix/` |
| `python3 tools/summary.py FOLDER` | prints the summary of `build/characterise/` or of a sign-off run folder such as `build/signoff` |
| `python3 tools/cpu_table.py build/signoff` | prints the CPU table of a sign-off run |
| `python3 -m yerix.trim` | picks the trim code from the tester's readings (see Trim) |
| `build/model/model_run` | runs the real-number model on a code file (see below) |

`signoff run` judges every row at every corner, and its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

### Model run

`build/model/model_run` runs the real-number model (`model/model_run.sv` around `model/yerix_model.sv` and the logic) on a list of codes. It takes these arguments:

| Argument | Meaning |
|---|---|
| `+model_parameters=FILE` | the model's parameters, as the model bench writes them to `model_parameters.txt` in each run folder (default: `model_parameters.txt` in the working folder) |
| `+codes=FILE` | the codes, 0 to 255, one a line; the list repeats until the run ends |
| `+periods=N` | clock periods to run, at 5 ns each |
| `+output=FILE` | the output, one line every sixteenth of a period: time in ns, OUTP and OUTN in V |
| `+skip=N` | periods left out at the start of the output (default 0) |

This run takes the ideal parameters of the tests and four codes:

```
$ make model
$ printf '0\n255\n128\n127\n' > codes.txt
$ build/model/model_run +model_parameters=tests/cases/model_ideal.txt +codes=codes.txt +output=output.txt +periods=8
$ awk 'NR % 16 == 8' output.txt
12.343750 2.040000000e-01 0.000000000e+00
17.343750 1.024000000e-01 1.016000000e-01
22.343750 1.016000000e-01 1.024000000e-01
27.343750 2.760010609e-39 2.040000000e-01
32.343750 2.040000000e-01 0.000000000e+00
37.343750 1.024000000e-01 1.016000000e-01
42.343750 1.016000000e-01 1.024000000e-01
```

The awk line prints the middle of each period: code 255 puts 2.04 mA into the 100 ohm of OUTP, codes 128 and 127 put OUTP 0.8 mV above and below OUTN, and code 0 puts the whole current into OUTN. After `make`, the model bench's parameters at tt are in `build/characterise/model/spec/model/tt/model_parameters.txt`. Verilator prints its own four lines of statistics at the end of every run.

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
| `tools/` | generators of the netlists, layout script and stimulus, the summary of a run, the plots, the datasheet and the CPU table |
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

In each load reading the DAC's own current flows on the other side, so the pad carries the forced current alone. The two loads return to the VSSA pad through a shared Metal4 strap (0.5 ohm estimated, in the schematic of `loads`), and the whole full-scale current flows in it during every reading. A load is therefore read as the slope of the pad voltage between the two forced currents, which gives the load plus the shared return and leaves out the drop of the DAC current. The full-scale reading at code 255 is the full scale times the same sum, so the shared return cancels. A load read from one forced current equal to the full scale would read 101 ohm with 0.5 ohm shared and ship Yerix about 0.5% high, and a part with 25 ohm loads and 8.184 mA about 2% high. The pair check cannot see this offset, because both loads carry it. The loads are rppd like the ladder, so dividing by the measured load takes the sheet resistance out of the full-scale reading. Every full-scale reading is divided by the OUTP load, the load of its own side, and the OUTN load serves only to check it. The two loads must agree within 0.5%. A contact that loses part of the forced current reads its pad's load low by the share lost, and the rppd range alone allows plus or minus 10%, so a contact that loses 15% at 286 ohm/sq reads 93.5 ohm, inside that range, and would ship the part 15% low. The loads' own mismatch makes them differ by 0.120% rms (rppd of 30 by 11.26 um each, load_pair bench, tt, 200 samples), which puts the tolerance 4.2 sigma out and refuses about 3 good parts in 100,000. The check refuses a loss of 1% at either pad on every part whose loads lie within four sigma of each other, and a loss of 0.5% on about half of the parts. A smaller loss at OUTP passes and ships the part low by the share lost, on top of its trim error: 0.4% lost at 285 ohm/sq reads -0.65% and ships -1.05% (`tests/test_trim.py`). A loss at OUTN that passes changes nothing shipped, because the OUTN load only serves the check.

The law of the ladder makes 1/FS a straight line in the code, and that line is fitted through the three readings. Codes 5, 18 and 25 give every TRIM bit its own pattern, so a swapped bit order either breaks the rise of the readings with the code or leaves a residual of at least 1.1 steps. The chosen code is the one whose predicted full scale is nearest 2.04 mA, and where the target lies past either end of the range the end code (0 or 31) is chosen and judged like any other.

You must state the tester's accuracy of a full-scale reading (`accuracy`, as a fraction). It is taken off the 1.5% limit as a guard band, and the part is accepted when its confirmation reads within 2.04 mA plus or minus (1.5% less the accuracy). The accuracy must be 0.69% or better, because the window left must hold half a trim step at code 31 (0.81%), so that a part trimmed to the nearest code is never rejected by an exact meter. Random meter error shows in the load pair, the residual and the confirmation, and a meter much noisier than stated is rejected there. A systematic error of the forced current cannot be seen from the pins, and the guard band covers it only up to the stated accuracy.

| Reject | Usual cause |
|---|---|
| stated tester accuracy above 0.69%, negative or not a number | the tester is not fit to trim |
| a reading, the forced current or the target missing, not a number, not finite or not positive | meter or handler fault |
| a load outside 85.9 to 115.1 ohm (the rppd range and 5%, scaled with the nominal load) | open or lossy force contact |
| forced currents not positive, or the second not above the first | tester set-up fault |
| loads more than 0.5% apart (their own mismatch gives 0.120% rms) | part of the forced current lost at one pad, 1% or more on every part |
| identical readings | meter stuck |
| readings that do not rise with the code | TRIM not reaching the part, garbled readings |
| 1/FS slope not negative, or outside its window | readings in the wrong unit, a swapped bit order |
| 1/FS residual above 0.25 steps | garbled readings, a noisy meter, swapped TRIM bits |
| fitted line with a non-positive full scale | garbled readings |
| fitted line whose 1/FS reaches zero outside codes 90.51 to 95.78 (the ladder's ratio puts it at 92.84, the circuit at 93.2 to 93.4) | a constant offset of three codes or more on every TRIM write; one code cannot be told from mismatch (pending as trim_offset_tester) |
| confirmation more than 0.5% from the prediction | the chosen code misread, a swapped bit order |
| confirmation outside the limit less the guard band | the part cannot be trimmed into the window |
| end code (0 or 31) outside the limit less the guard band | the target lies outside the trim range |

### Worked example

These are the voltages of the trim bench at tt, 27 C and 1.2 V, whose loads carry 0.5 ohm of shared return (trim, tt, no mismatch, one `signoff sim` run). The loads read 101.277 mV at 1 mA and 201.657 mV at 2 mA on OUTP and 201.658 mV at 2 mA on OUTN, which is 100.38 ohm each. With the three full-scale readings alone, the command picks the code and asks for its confirmation:

```
$ python3 -m yerix.trim --accuracy 0.005 --outp-load 0.101277 0.201657 --outn-load 0.101277 0.201658 \
      5=0.180059 18=0.211081 25=0.232693
trim: OUTP voltage at trim code 16: no reading
```

You then read OUTP at code 16 and run it again with that reading added:

```
$ python3 -m yerix.trim --accuracy 0.005 --outp-load 0.101277 0.201657 --outn-load 0.101277 0.201658 \
      5=0.180059 18=0.211081 25=0.232693 16=0.205643
code 16, predicted 2.0486 mA, read 2.0486 mA, loads 100.38 and 100.38 ohm, residual 0.003 steps, zero at code 93.42
```

The command ends with status 0 when it has chosen and confirmed a code. Otherwise it prints the reason on standard error and ends with status 1, as here, where the OUTN load reads 2 mV high at the second forced current:

```
$ python3 -m yerix.trim --accuracy 0.005 --outp-load 0.101277 0.201657 --outn-load 0.101277 0.203658 \
      5=0.180059 18=0.211081 25=0.232693 16=0.205643
trim: loads read 100.38 ohm on OUTP and 102.38 ohm on OUTN, 1.97% apart, more than 0.5%, part of the forced current lost
```

For a part of another full scale, give `--target` (mA) and `--load` (nominal load in ohm). The forced currents follow the target unless you set them with `--force`. `python3 -m yerix.trim --help` lists every option.

### Trim bench

The trim bench runs this procedure through ngspice at 27 C and 1.2 V with a stated accuracy of 0.5%, every reading an operating point of the static signal path at its own trim and DAC code. The first reading is an operating point of its own. The others are the points of one DC sweep that starts there with every node set to its solution, and the sweep also reads the full scale at every other trim code, so the confirmation needs no run of its own and the code nearest 2.04 mA is known for every part. Its force and sense contacts are 3 ohm resistors in the deck, and the voltmeter's low side senses the die's VSSA node through a third. It then takes the operating point at each supply and temperature of the row with the code held, because TRIM is static and the part settles there after any power-up (the start-up bench covers the way there).

The bench runs the procedure at every corner with no mismatch and on the ten mismatch samples of the linearity run at tt. The rows take the current that the part delivers, the summed drain current of the OUTP switches at code 255 (`fs_trim_ma`, `fs_hold_ma`), and the tester's reading (`tester_fs_ma`), both loads (`load_outp_ohm`, `load_outn_ohm`) and the nearest code (`nearest_code`) are printed beside it. A part that the procedure refuses prints `refused = 1` and no `fs_trim_ma`, and `refused_good = 1` where its nearest code delivers within the limit less the guard band (row `trim_refuses_good`). The tester's reading matches the delivered current within 0.1 uA, and every mismatch sample ships its nearest code (trim, tt, samples 1 to 10, and every corner, `signoff sim`).

## Documents

- `doc/datasheet.rst`: the integrator's guide with every row's figure, the pins and their sides, the size, the power of each supply, the output compliance, setup and hold and the held output, written by `make datasheet` (`tools/datasheet.py`) from the template `doc/datasheet.rst.in` and the figures of a named sign-off run.
- `doc/model.rst`: the real-number model, its equations, parameters and block runs.
- `doc/design_notes.rst`: departures from the block plan, and every design failure with its cause and fix.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/logic.rst`: the logic, the switching order, the latch drivers and the clock buffer.
- `doc/crossings.txt`: the record of `make crossings`.
- `doc/plots/`: INL and DNL of the static transfer, the full-scale step and the start-up, at tt on the extracted array, and the model's spectrum at its worst corner and sample, drawn by `make doc-plots` (`tools/plots.py`) from a named sign-off run, whose name each title carries, and the array layout (`tools/plot_csarray.py`).
