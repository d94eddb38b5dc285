Yerix clocked sine
.include $ROOT/benches/common.inc
.option reltol=1e-3 method=gear itl4=100 klu
* Gear integration: with trapezoidal steps damped by xmu=0.2 the run at ss_cold
* stopped on a timestep too small in the ESD diode of OUTP at the shipped code
* (CI run of commit d99174e), also with chgtol=1e-16, rshunt=1e12 or gmin=1e-10.

* reset for three clocks
VRST rst_s 0 pwl(0 0 {3*period+period/2} 0 {3*period+period/2+edge} {vddd})
RRST rst_s rst_n 50

* 3 cycles in 64 samples from a code file, one code a clock
ACODES [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] codes
.model codes d_source(input_file="$ROOT/benches/sine_codes.txt")
ADRIVE [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s] drive
.model drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p input_load=1e-15)
RD0 d0_s d0 50
RD1 d1_s d1 50
RD2 d2_s d2 50
RD3 d3_s d3 50
RD4 d4_s d4 50
RD5 d5_s d5 50
RD6 d6_s d6 50
RD7 d7_s d7 50

.control
save v(outp) v(outn) v(vdda_s) v(vddd_s) i(vsupa) i(vsupd)
tran 0.5n 345n
let vdiff = v(outp) - v(outn)
let pa = -v(vdda_s) * i(vsupa)
let pd = -v(vddd_s) * i(vsupd)
wrdata sine.txt vdiff pa pd
.endc
.end
