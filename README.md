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

Every figure below is from the schematic with estimated wire loads. The core is not drawn yet, so no figure is extracted. Each figure names the bench and corner of the run that made it, and `signoff/pending` lists every row that is not met or not built.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical: 256-code ramp gives the expected levels | at most 1 LSB | 0.0095 LSB | ramp, tt |
| inl: end-point INL, 10 mismatch samples | at most 0.75 LSB | 0.147 LSB | ramp, tt, worst of samples 1 to 10 (sample 1) |
| dnl: 10 mismatch samples | at most 0.5 LSB | 0.119 LSB | ramp, tt, worst of samples 1 to 10 (sample 2) |
| fs_trimmed: full scale after trim | 2.0094 to 2.0706 mA | 2.0292 to 2.0526 mA (codes 7 to 22) | trim at 27 C and 1.2 V, every corner |
| fs_held: trim code held over supply and temperature | 1.9584 to 2.1216 mA | 2.0166 to 2.0643 mA | trim, every corner at -40 and 85 C, 1.08 and 1.32 V (tt at -40 C and 1.32 V through a power-up from 0 V) |
| settling: full-scale step to 0.5 LSB | at most 3 ns | 1.97 ns | step, ss_hot (0.84 ns at ff_cold, 1.43 ns at tt) |
| power: analog blocks and latch drivers | at most 6 mW | 3.02 mW | sine, tt |
| function_corners: clocked sine gives the expected levels | at most 1 LSB | 0.022 LSB | sine, ff_cold (worst corner) |
| loop_phase_margin: reference loop, trim codes 0 and 31 | at least 60 deg | 84.5 deg | loop, ss_hot |
| loop_gain_margin | at least 10 dB | 15.4 dB | loop, ff_cold |
| startup: full scale within 1% after the supply ramp | at most 10 us | 2.59 us | startup, ss_hot |
| headroom (project row): least VSD - VDSAT at full scale | at least 50 mV | 66.4 mV | headroom, ss_hot |
| glitch (stretch): 127 to 128 differential area | at most 5 pV s | 1.07 pV s | glitch, ss_hot |
| sfdr, sfdr_stretch, model_agreement | | not built | the model is pending |
| logic_bench, logic_reset, logic slack, routing, power | | not built | the logic bench and the flow are pending |

After reset with the clock running, the output sits 0.0002 LSB from the level of code 128 at every corner (startup bench, figure reset_error_lsb). The first sign-off run on a clean clone took 60 minutes of wall time on 8 cores. In that run the hold run of the trim bench did not converge at two of its 20 supply and temperature points, and the step bench judged four clock periods instead of one. After the fixes in `doc/design_notes.rst`, the step figures were taken again from the same run's records, and the trim bench was run again at every corner on the clean clone.

CPU time on one ngspice thread, at tt: the ramp (1,305 ns, reltol 1e-3) took 20.8 minutes, measured during the sign-off run with eight runs in parallel, and the sine (345 ns, reltol 1e-3) took 5.5 minutes, run on its own while the trim bench ran beside it. The ramp is far above the 5 minutes that the plan assumed, because every clock edge costs about 25 time points on about 1,500 PSP devices (see `doc/design_notes.rst`).

## Using it

These commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim and the array layout, runs every bench once at tt (`signoff sim`), and draws the plots in `doc/plots/` |
| `make test` | runs the Python tests, then the whole sign-off of both configurations, `signoff/csarray.toml` and `signoff/yerix.toml` |
| `make layout` | draws the source array with Magic into `build/layout/` (`layout/csarray.tcl`) |
| `make crossings` | runs each block's shortest bench at the crossing corners and writes the record, failures included, to `doc/crossings.txt` |
| `make generated` | rewrites the generated netlists, the layout script and the stimulus from `tools/` and fails if they differ from the committed files |

The project needs these tools on the PATH: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator (for d_cosim through ngspice's `vlnggen`), Magic, Netgen and KLayout, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row at every corner, and its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block; `yerix_analog.spice` is the analog top level with its wire estimates |
| `layout/` | the Magic script of the drawn source array, written with `cells/csarray.spice` from one unit map |
| `rtl/` | the logic in SystemVerilog, and the one-vector wrapper for d_cosim |
| `benches/` | ngspice decks, their Python post scripts, the command benches (trim, linearity), the package estimate and the crossing corners |
| `yerix/` | measurement code and the trim procedure (`yerix/trim.py`) |
| `tools/` | generators of the netlists, layout script and stimulus, the plots and the CPU table |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design notes, the design review, the logic, the crossing record and the plots |

## Trim

The tester trims each part once at 27 C and 1.2 V, from the pins alone. It forces 2 mA into OUTP at code 0 to measure the load, so the reading does not depend on the sheet resistance that the ladder and the loads share. It then reads the full-scale voltage at trim codes 5, 18 and 25, in which every TRIM bit has a different pattern, fits 1/FS as a straight line in the code, and picks the nearest code to 2.04 mA. A slope outside the ladder law's range, a residual above a quarter step, identical or falling readings, or a confirmation reading at the chosen code more than 0.5% from the fit, reject the part. The chip's trim store then holds the code as the static input TRIM[4:0].

The trim bench runs this procedure through ngspice at 27 C and 1.2 V, every reading an operating point of the static signal path at its own trim and DAC code. It then takes the operating point at each supply and temperature of the row with the code held, because TRIM is static and the part settles there after any power-up (the start-up bench covers the way there). The rows take the current that the part delivers, the summed drain current of the OUTP switches at code 255 (`fs_trim_ma`, `fs_hold_ma`), and the tester's pins-only reading is printed beside it (`tester_fs_ma`). The procedure does not yet force and sense through separate contacts, compare both loads or keep a guard band for the meter; that work stands in `signoff/pending`.

## Documents

- `doc/design_notes.rst`: departures from the block plan, and every design failure with its cause and fix.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/logic.rst`: the logic, the switching order, the latch drivers and the clock buffer.
- `doc/crossings.txt`: the record of `make crossings`.
- `doc/plots/`: INL and DNL of the static transfer, the full-scale step and the start-up, at tt on the extracted array, drawn by `tools/plots.py` from the run folders of the sign-off run named in the results, and the array layout (`tools/plot_csarray.py`).
