Real-number model
=================

The model (``model/yerix_model.sv``) is SystemVerilog with real-valued
outputs. It wraps the real ``yerix_logic``, so the RTL that is routed and
co-simulated also drives the model. Its two outputs are the voltages of OUTP
and OUTN against VSSA, each the exact mean over one sixteenth of a clock
period, so a spectrum taken from them sees the continuous output and not one
sample a clock.

Equations
---------

Each of the 19 cells k carries the current I_k at 0 V on its output and loses
G_k for each volt on the side that it feeds. At the falling CLK edge a cell
whose select changed starts to move after the delay d of its type (unary,
bin0 to bin3) and direction (up to OUTP, down to OUTN). The share x_k of its
current on OUTP then moves as

    x_k(t) = x_new + (x_old - x_new) [(1 - a) exp(-u / tau) + a exp(-u / tau_slow)],  u = t - t_edge - d

with the fast and slow time constants and the slow share a of the same type
and direction. The current into each side is

    i_P(t) = sum_k x_k(t) (I_k - G_k v_P) (1 + b(t)) + q_P(t)
    i_N(t) = sum_k (1 - x_k(t)) (I_k - G_k v_N) (1 + b(t)) + q_N(t)

where b(t) is the disturbance of VBC and VBP. Every switching edge adds
beta n to it, n being the units that moved, from the bias onset after the
falling edge on, and it decays with tau_bias. The charge terms q hold two
kinds of pulse, each of the form Q / tau exp(-u / tau):

* the gate kick and the charge of node C of a switching cell, one charge a
  unit into the side that the cell moves to and one into the side it leaves,
  with the fast time constant of its step;
* the kick of the masters, which follow the next code after the rising edge:
  one charge a unit into the held side and one into the other side, with its
  own delay and time constant.

Each side ends in a single-pole load, v = R i filtered by tau_load. With no
mismatch, no conductance and no feedthrough, the static transfer is exactly
(2 code - 255) x 0.8 mV.

Parameters
----------

The model reads a parameter file of named entries. It stops on a missing,
repeated, unknown or garbled entry, and so does ``yerix/model.py``, which
writes and reads the same file. ``tests/cases/model_ideal.txt`` is the ideal
set.

==============================  ===========================================
Entry                           Values
==============================  ===========================================
``load outp``, ``load outn``    R (ohm) against VSSA, tau_load (s)
``cell ON0`` .. ``cell BIN3``   I_k (A) at 0 V, G_k (S)
``step TYPE up|down``           d (s) from the falling CLK edge, tau (s),
                                slow share a, tau_slow (s)
``kick TYPE up|down``           charge a unit into the side gained and into
                                the side left (C)
``bias recovery``               beta a unit, onset after the falling edge
                                (s), tau_bias (s)
``master kick``                 charge a unit into the held side and the
                                other side (C), delay after the rising edge
                                (s), tau (s)
==============================  ===========================================

Block runs
----------

The model bench (``benches/model_bench.py``) makes its block runs in one
ngspice run of the whole netlist at the corner and sample of the row: logic
through d_cosim, every analog block, the package estimate, and a 0 V ammeter
in each output of every switch pair. The codes registered at the rising edges
are 0, 0, 240, 255, 255 and 0. While the first code 0 is held, a clamp holds
OUTN at 12.8 mV, one unary cell alone on its load, and releases it at 7.5 ns.
The run first finds the shipped trim code from one operating point at 27 C
and 1.2 V (as every macro-level bench does) and then runs at the corner with
that code. From the 33 ns transient the bench takes:

==========================  =================================================
Parameter                   Taken from
==========================  =================================================
I_k, G_k                    each cell's OUTN current with OUTN clamped and
                            free, through ``yerix.extraction.cell_lines``:
                            the secant between the two readings, the
                            function that the linearity bench calls too
C_k                         each cell's charge on the release of the clamp,
                            while no cell switches; its C dV/dt is added back
                            to the ammeter currents before the fits below
R, tau_load                 each side's voltage over its current; the area
                            between R times the current and the voltage on
                            the 240-unit step
step entries                a least-squares fit of each type's share on OUTP,
                            leaving out the instants where a kick takes the
                            type's total current below half its static value
bias recovery               tau_bias from the binary cells, held on OUTN
                            while 240 units move, from 0.8 ns after the
                            edge; beta from the area of the unary cells'
                            relative current, held on OUTP while the 15
                            binary units move, up to the masters' edge
kick entries                the charge on each side beyond the fitted share
                            in the 2.5 ns after the edge, a unit
master kick                 the charge on each side while 255 is held and
                            the masters follow the next 0
==========================  =================================================

The bias disturbance is sized on the 15-unit step because the SFDR tone
moves at most 40 units a clock. On the 240-unit step the sensing cells' own
output falls by 0.2 V, and they read several times the disturbance per unit
that the small steps leave (model bench, samples 0, every corner: 118 to 169
ppm a unit on the 240-unit step, -18 to 38 ppm a unit by the area of the
15-unit step). With tau_bias near 0.5 ns the spectrum below 100 MHz sees only
the area of the disturbance, so the area, not its peak, sets beta. The kick of
the rising CLK edge in that window holds the same code and is bridged by a
straight line.

The linearity bench runs the model's static transfer in its own run, with
each cell's current and conductance from the same ``cell_lines`` on its
readings of each cell alone and at code 255, so that the model and the
transistors see one mismatch draw and the row model_agreement judges the
extraction that makes the SFDR figures. It stops
when the model's full-scale current misses that of the run by more than 0.05
LSB, and prints ``model_error_lsb``, the largest difference over all 256
codes.

Spectrum
--------

The SFDR tone is 205 cycles in 4096 samples at 200 MS/s (10.0098 MHz), a
full-scale sine rounded to the nearest code. An ideal 8-bit DAC reads 68.0
dBc on it, where a tone of exactly 10 MHz repeats every 20 samples and puts
the quantization error on its harmonics. The model runs 4112 clock periods
and the spectrum is taken over the last 4096, one whole repeat of the codes,
so no window is needed. ``sfdr_dbc`` is the fundamental over the largest
other bin up to 100 MHz.

The model is compiled once by Verilator (``make model``) and runs in about
0.3 s. Icarus runs the same source in the logic testbench.

Check on a tone
---------------

``make model-check`` runs the model and the transistors on the sine bench's
64 codes at tt, ss_cold, ss_hot and ff_cold, with no mismatch in either and
each at the trim code that the tester ships at its corner, and writes
``doc/model_check.txt``. The transistor run (``benches/tone.sp``) is the sine
bench led by the tone's last 8 codes, so that the 64 periods it records are
one period of a periodic output. The model runs on the same codes with the
parameters of the model bench's block run at the same corner. The record
gives the second to fifth harmonics of the output, the harmonics that each
adds to its corner's linear DAC, and those of the settled output. The check
takes about 12 minutes of wall time on four cores.

The sine bench's own record is one pass of the codes that starts from the
reset code 128, so its first transition differs from the periodic tone's.
That start puts about -70 dBc into every bin: the ideal model on the same
single pass reads a second harmonic of 69.4 dBc, against none on the periodic
tone. The sine bench judges the settled levels, which it does not touch, but
a spectrum of that record shows the start and not the circuit.

In the record of commit a0519a4, the third harmonic, which the quantization
of the 64 codes sets near 60.3 dBc, agrees within 0.6 dB at every corner
(transistors 60.7 to 60.8 dBc, model 60.2 to 60.9 dBc). The part of it that
the circuit adds reads 82.6 to 86.8 dBc on the transistors and 83.3 to 90.6
dBc on the model. The second harmonic sits 91.4 to 100.5 dBc below the tone
on the transistors and 93.4 to 99.8 dBc on the model, within 0.6 dB at tt and
ss_cold but 8.4 dB apart at ss_hot and 7.1 dB at ff_cold. At that level it is
within 5 to 15 dB of the even-order floor of both records (the median of the
even bins off the harmonics, 100.4 to 108.2 dBc), which the quantization
leaves empty, so the second harmonic of either is a residue of terms that
cancel to about 1e-5 of the tone. The transistors' figure is not tolerance
noise: at reltol 1e-4 in place of 1e-3 it read 92.8 dBc at ss_hot and 98.9 dBc
at ff_cold (tone bench, one run each). The model's moves by 2 to 14 dB when the
up and down steps or kicks of each cell type are averaged, so its second
harmonic rests on small differences between the fitted up and down terms that
the fits do not resolve. The miss stands in the pending list as
``model_tone``.

Before the bias recovery was sized on the 15-unit step, the model's third
harmonic read 59.1 to 59.6 dBc and the part it adds 74.2 to 78.8 dBc, 4 to 13
dB above the transistors' (model bench block runs of the same circuit, no
mismatch, against the same tone runs).

Results
-------

The table gives the spread over the ten mismatch samples of each corner in
the clean-clone CI run of commit acd91c1 (model bench, samples 1 to 10), at
the trim code that the tester ships for each corner and sample (7 to 25).

=========  ==============  =========================================
Corner     sfdr_dbc        Worst spur of the worst sample
=========  ==============  =========================================
tt         68.0 to 68.1    42.2 MHz, sample 1
ss_cold    67.2 to 68.1    20.0 MHz (second harmonic), sample 8
ss_hot     68.0 to 68.1    42.2 MHz, sample 1
ff_cold    67.1 to 68.1    20.0 MHz (second harmonic), sample 8
=========  ==============  =========================================

An ideal 8-bit DAC reads 68.0 dBc on this tone, so at most corners the model
finds the quantization error alone. In the same run the linearity bench read
``model_error_lsb`` of at most 0.0120 LSB (tt, samples 1 to 10). The bias
recovery sized on the 15-unit step scatters from -52 to 92 ppm a unit over
the samples of the four corners, against 118 to 169 ppm a unit on the
240-unit step with no mismatch. The clean-clone run of commit 974174c, with
the bias sized on the 240-unit step, read 66.0 to 68.1 dBc.

The block run costs 47 to 127 CPU s, as the bench's own logs read, most of it
the 33 ns block run and the two operating points, and the model itself 0.3 s.
