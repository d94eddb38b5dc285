Yerix output branch headroom at full scale
* Truncation tolerance for the XSPICE run, read when the shipped trim's reset
* loads the circuit. The margins are read from a held state.
.control
set xtrtol=30
.endc
.include $ROOT/benches/common.inc
.option reltol=1e-4 method=gear itl4=100 klu

* Stop the clock after the falling edge that launches code 255, so the
* latches hold it and the bias settles without clock edges.
.param clockcycles=4

* reset, then code 255 held
VRST rst_s 0 pwl(0 0 {3*period+period/2} 0 {3*period+period/2+edge} {vddd})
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
* The extracted array renumbers its devices, so VDSAT of source and cascode comes from
* their replicas in biasgen, which have the same W, L and current density. The inner
* nodes of the two probed units are labelled in the layout.
save v(vdda) v(outp) v(xdut.xanalog.c1) v(xdut.xanalog.bc0)
+ v(xdut.xanalog.xarray.xu0_0_s) v(xdut.xanalog.xarray.xu5_10_s)
+ @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[vdss] @n.xdut.xanalog.xbias.xmc1.nsg13_lv_pmos[vdss]
+ @n.xdut.xanalog.xsu1.xmp.nsg13_lv_pmos[vdss] @n.xdut.xanalog.xsb0.xmp.nsg13_lv_pmos[vdss]
tran 0.5n 40n

* margins of a unary unit (C1) and the single binary unit (B0) at the end
let tend = length(time) - 1
let vdda = v(vdda)[tend]
let vdsat_source = @n.xdut.xanalog.xbias.xms1.nsg13_lv_pmos[vdss][tend]
let vdsat_cascode = @n.xdut.xanalog.xbias.xmc1.nsg13_lv_pmos[vdss][tend]
let inner_c1 = v(xdut.xanalog.xarray.xu0_0_s)[tend]
let inner_b0 = v(xdut.xanalog.xarray.xu5_10_s)[tend]
let src_c1 = vdda - inner_c1 - vdsat_source
let cas_c1 = inner_c1 - v(xdut.xanalog.c1)[tend] - vdsat_cascode
let sw_c1 = v(xdut.xanalog.c1)[tend] - v(outp)[tend] - @n.xdut.xanalog.xsu1.xmp.nsg13_lv_pmos[vdss][tend]
let src_b0 = vdda - inner_b0 - vdsat_source
let cas_b0 = inner_b0 - v(xdut.xanalog.bc0)[tend] - vdsat_cascode
let sw_b0 = v(xdut.xanalog.bc0)[tend] - v(outp)[tend] - @n.xdut.xanalog.xsb0.xmp.nsg13_lv_pmos[vdss][tend]
let source_mv = 1000 * min(src_c1, src_b0)
let cascode_mv = 1000 * min(cas_c1, cas_b0)
let switch_mv = 1000 * min(sw_c1, sw_b0)
let margin = min(source_mv, min(cascode_mv, switch_mv))
echo "source_margin_mv = $&source_mv"
echo "cascode_margin_mv = $&cascode_mv"
echo "switch_margin_mv = $&switch_mv"
echo "margin_mv = $&margin"
.endc
.end
