Yerix start-up
.include $ROOT/benches/common.inc
.option reltol=1e-4 method=gear itl4=100 chgtol=1e-16 klu

* The charge tolerance is far below ngspice's default because the kit's ESD
* diode on OUTP stops the ramp at ss_cold with 'timestep too small' otherwise.

* supplies ramp from 0 in 1 us, then the clock starts with RST_N low
* The bias settles with the clock stopped, because the sum of both outputs
* carries the whole array current at any latch state. VDDD and VDDL can
* ramp vdddlate after VDDA, and the clock then waits as long.
.param supply0=0 clockstart={4u+vdddlate} clockcycles=12 release={clockstart+3.5*period}

* Stop half a nanosecond after RST_N rises, once the reset level is read
.csparam stopat={release+0.5n}

* reset for three clocks, code 255 waiting at D
VRST rst_s 0 pwl(0 0 {release} 0 {release+edge} {vddd})
RRST rst_s rst_n 50
VDATA data_s 0 {vddd}
RD0 data_s d0 50
RD1 data_s d1 50
RD2 data_s d2 50
RD3 data_s d3 50
RD4 data_s d4 50
RD5 data_s d5 50
RD6 data_s d6 50
RD7 data_s d7 50

.control
save v(outp) v(outn) v(vdda) v(vssa) v(vddd) v(vssd) v(xdut.xanalog.vbc) v(xdut.xanalog.c1) v(xdut.xanalog.bc0)
tran 1n $&stopat 0 20n uic
let vsum = v(outp) + v(outn)
let vdiff = v(outp) - v(outn)
let supplyd = v(vddd) - v(vssd)
let vbc = v(vdda) - v(xdut.xanalog.vbc)
let unary = v(xdut.xanalog.c1) - v(vssa)
let binary = v(xdut.xanalog.bc0) - v(vssa)
wrdata startup.txt vsum vdiff supplyd vbc unary binary
.endc
.end
