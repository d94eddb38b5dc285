Yerix full-scale step with the next code registered
.include $ROOT/benches/common.inc
.option reltol=1e-4 method=gear itl4=100

* Codes change at 17.5 ns + n x period and launch on the falling edge 5 ns
* later: 0, 0, 255, 0, 255, 255, 255, 0 and 0 from then on. The 255 launched
* at 32.5 ns and the 0 at 37.5 ns each have a different code registered at
* their rising edge. The 255 at 42.5 ns and the 0 at 57.5 ns are the same
* steps with the code unchanged, for the held-output disturbance.
VRST rst_s 0 pwl(0 0 {3*period+period/2} 0 {3*period+period/2+edge} {vddd})
RRST rst_s rst_n 50
VDATA data_s 0 pwl(0 0 27.5n 0 {27.5n+edge} {vddd} 32.5n {vddd} {32.5n+edge} 0 37.5n 0 {37.5n+edge} {vddd} 52.5n {vddd} {52.5n+edge} 0)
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
save v(outp) v(outn) v(clk) v(vddd) v(xdut.xanalog.vbc) v(xdut.xanalog.vbp)
+ @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gm] @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gds]
+ @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[ids]

* nominal logic delay, with 40 ns of quiet output for the bias recovery
tran 0.05n 100n
let vdiff = v(outp) - v(outn)
let gm = @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gm]
let gds = @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gds]
let ids = @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[ids]
wrdata step_nominal.txt vdiff v(clk) v(vddd) v(xdut.xanalog.vbc) v(xdut.xanalog.vbp) gm gds ids

* Minimum logic delay. The routed logic's shortest path from the CLK pin to
* ON or BIN is 505 ps at the flow's fast corner with the early derate (flow
* bench). The input bridge and the 100 ps output ramp add 60 ps here, and the
* simulated sg13g2_buf_2 56 ps (60 ps input slew, least load, in the kit's
* sg13g2_stdcell_fast_1p32V_m40C Liberty), so the logic itself gets 388 ps.
alterparam logicdelay=388p
reset
tran 0.05n 70n
let vdiff = v(outp) - v(outn)
wrdata step_minimum.txt vdiff v(clk) v(vddd)
.endc
.end
