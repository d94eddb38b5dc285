Yerix full-scale step with the next code registered
* Truncation tolerance for the XSPICE run, read when the shipped trim's reset
* loads the circuit. Newton still converges to reltol 1e-4.
.control
set xtrtol=30
.endc
.include $ROOT/benches/common.inc
.option reltol=1e-4 method=gear itl4=100 klu

* RST_N rises at 7.5 ns, after one rising clock edge. Codes change at
* 7.5 ns + n x period and launch on the falling edge 5 ns later: 0, 0, 255, 0,
* 255, 255, 255, 0 and 0 from then on. Code 0 is out for 10 ns before the
* first judged step. The 255 launched at 22.5 ns and the 0 at 27.5 ns each
* have a different code registered at their rising edge. The 255 at 32.5 ns
* and the 0 at 47.5 ns are the same steps with the code unchanged, for the
* held-output disturbance.
VRST rst_s 0 pwl(0 0 {period+period/2} 0 {period+period/2+edge} {vddd})
RRST rst_s rst_n 50
VDATA data_s 0 pwl(0 0 17.5n 0 {17.5n+edge} {vddd} 22.5n {vddd} {22.5n+edge} 0 27.5n 0 {27.5n+edge} {vddd} 42.5n {vddd} {42.5n+edge} 0)
RD0 data_s d0 50
RD1 data_s d1 50
RD2 data_s d2 50
RD3 data_s d3 50
RD4 data_s d4 50
RD5 data_s d5 50
RD6 data_s d6 50
RD7 data_s d7 50

.control
* The extracted array renumbers its devices, so gm and gds of a unit source
* come from its replica in biasgen, which has the same W, L, VSG and current.
save v(outp) v(outn) v(clk) v(vdda) v(vssa) v(vddd) v(vssd) v(xdut.xanalog.vbc) v(xdut.xanalog.vbp)
+ @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gm] @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gds]
+ @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[ids]

* Nominal logic delay. The record runs three periods past the last judged
* instant, where the bias lines are read against the same clock phase.
tran 0.05n 68n
let vdiff = v(outp) - v(outn)
let supplya = v(vdda) - v(vssa)
let supplyd = v(vddd) - v(vssd)
let vbc = v(vdda) - v(xdut.xanalog.vbc)
let vbp = v(vdda) - v(xdut.xanalog.vbp)
let gm = @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gm]
let gds = @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gds]
let ids = @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[ids]
wrdata step_nominal.txt vdiff v(clk) supplya supplyd vbc vbp gm gds ids

* Minimum logic delay. The routed logic's shortest path from the CLK pin to
* ON or BIN is 505 ps at the flow's fast corner with the early derate (flow
* bench). The input bridge and the 100 ps output ramp add 60 ps here, and the
* simulated sg13g2_buf_2 56 ps (60 ps input slew, least load, in the kit's
* sg13g2_stdcell_fast_1p32V_m40C Liberty), so the logic itself gets 388 ps.
* Its record ends after the two judged steps; the post script takes the held
* levels, the held output and the droops from the nominal record.
alterparam logicdelay=388p
reset
tran 0.05n 33n
let vdiff = v(outp) - v(outn)
let supplya = v(vdda) - v(vssa)
let supplyd = v(vddd) - v(vssd)
wrdata step_minimum.txt vdiff v(clk) supplya supplyd
rusage all
.endc
.end
