Yerix full-scale step, switch nodes probed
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
* Keep the step bench's own vectors, plus node C, the gates and the switch
* channel currents of unary cells 1 and 8 and of binary cell 3
save v(outp) v(outn) v(clk) v(vdda) v(vssa) v(vddd) v(vssd) v(xdut.xanalog.vbc) v(xdut.xanalog.vbp)
+ @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gm] @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[gds]
+ @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[ids]
+ v(xdut.xanalog.c1) v(xdut.xanalog.c8) v(xdut.xanalog.bc3)
+ v(xdut.xanalog.gpu1) v(xdut.xanalog.gnu1) v(xdut.xanalog.gpu8) v(xdut.xanalog.gnu8)
+ v(xdut.xanalog.gpb3) v(xdut.xanalog.gnb3)
+ @n.xdut.xanalog.xsu1.xmp.nsg13_lv_pmos[ids] @n.xdut.xanalog.xsu1.xmn.nsg13_lv_pmos[ids]
+ @n.xdut.xanalog.xsu8.xmp.nsg13_lv_pmos[ids] @n.xdut.xanalog.xsu8.xmn.nsg13_lv_pmos[ids]
+ @n.xdut.xanalog.xsb3.xmp.nsg13_lv_pmos[ids] @n.xdut.xanalog.xsb3.xmn.nsg13_lv_pmos[ids]

* Run the nominal logic delay only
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

* Write node C and the gates against VDDA, and each cell's current into the outputs
let cu1 = v(vdda) - v(xdut.xanalog.c1)
let cu8 = v(vdda) - v(xdut.xanalog.c8)
let cb3 = v(vdda) - v(xdut.xanalog.bc3)
let gpu1 = v(xdut.xanalog.gpu1) - v(vssa)
let gnu1 = v(xdut.xanalog.gnu1) - v(vssa)
let gpu8 = v(xdut.xanalog.gpu8) - v(vssa)
let gnu8 = v(xdut.xanalog.gnu8) - v(vssa)
let gpb3 = v(xdut.xanalog.gpb3) - v(vssa)
let gnb3 = v(xdut.xanalog.gnb3) - v(vssa)
let pu1 = abs(@n.xdut.xanalog.xsu1.xmp.nsg13_lv_pmos[ids])
let nu1 = abs(@n.xdut.xanalog.xsu1.xmn.nsg13_lv_pmos[ids])
let pu8 = abs(@n.xdut.xanalog.xsu8.xmp.nsg13_lv_pmos[ids])
let nu8 = abs(@n.xdut.xanalog.xsu8.xmn.nsg13_lv_pmos[ids])
let pb3 = abs(@n.xdut.xanalog.xsb3.xmp.nsg13_lv_pmos[ids])
let nb3 = abs(@n.xdut.xanalog.xsb3.xmn.nsg13_lv_pmos[ids])
wrdata step_probe.txt cu1 cu8 cb3 gpu1 gnu1 gpu8 gnu8 gpb3 gnb3 pu1 nu1 pu8 nu8 pb3 nb3
rusage all
.endc
.end
