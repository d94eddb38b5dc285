Yerix major-carry glitch
.include $ROOT/benches/common.inc
* Step gmin in smaller steps. At the default factor of 10 the shipped trim's
* operating point at tt failed through source stepping and the transient
* operating point.
.option reltol=1e-3 method=gear itl4=100 klu gminfactor=3

* reset, then codes 127 and 128 alternating, two clocks each
.param start={4*period-period/2}
VRST rst_s 0 pwl(0 0 {3*period+period/2} 0 {3*period+period/2+edge} {vddd})
RRST rst_s rst_n 50
VHIGH high_s 0 pulse(0 {vddd} {start+2*period} {edge} {edge} {2*period-edge} {4*period})
VLOW low_s 0 pulse({vddd} 0 {start+2*period} {edge} {edge} {2*period-edge} {4*period})
RD7 high_s d7 50
RD6 low_s d6 50
RD5 low_s d5 50
RD4 low_s d4 50
RD3 low_s d3 50
RD2 low_s d2 50
RD1 low_s d1 50
RD0 low_s d0 50

.control
save v(outp) v(outn) v(clk)
tran 0.05n 64n
let vdiff = v(outp) - v(outn)
wrdata glitch.txt vdiff v(clk)
.endc
.end
