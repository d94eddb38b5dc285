Source array cell currents against their weights
.include $ROOT/cells/refgen.spice
.include $ROOT/cells/opamp.spice
.include $ROOT/cells/refpass.spice
.include $ROOT/cells/trimladder.spice
.include $ROOT/cells/biasgen.spice
.include $ROOT/cells/swpair.spice
.include $ROOT/cells/loads.spice
.option reltol=1e-5 abstol=1e-13

* Start the operating point near the bias loop's own solution at tt. Without it the
* first Newton run and both stepping methods failed at one mismatch sample.
.nodeset v(iref)=0.648 v(vbp)=0.648 v(vbc)=0.341 v(xref.pg)=0.70 v(xref.top)=0.60
.nodeset v(xref.xamp.n1)=0.80 v(xref.xamp.nb)=0.30 v(xref.xamp.tail)=0.45
.nodeset v(xbias.nb)=0.38 v(xbias.cref)=0.67 v(outp)=0.204 v(outn)=0
.nodeset v(c1)=0.47 v(c2)=0.47 v(c3)=0.47 v(c4)=0.47 v(c5)=0.47 v(c6)=0.47 v(c7)=0.47 v(c8)=0.47 v(c9)=0.47 v(c10)=0.47 v(c11)=0.47 v(c12)=0.47 v(c13)=0.47 v(c14)=0.47 v(c15)=0.47 v(b3)=0.47 v(b2)=0.47 v(b1)=0.47 v(b0)=0.47

* Trimming convention of benches/static_path.py: with trimming=1 the supply and the
* trim store sit at the tester's 1.2 V, for the operating point of array_trim.inc
.param trimming=0 trim=16
.param supplya={trimming ? 1.2 : vdd} supplyd={trimming ? 1.2 : vddd}
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n+1))}

* supply through its package resistance, reference through its source impedance
VSUP vdda_s 0 {supplya}
RSUP vdda_s vdda 0.2
VREFS vref_s 0 0.6
RREFS vref_s vref 1k
CREFS vref 0 5p

* trim store, at the code that the tester ships (array_trim.inc)
VT4 trim4_s 0 {supplya*bit(trim, 4)}
RT4 trim4_s trim4 1k
VT3 trim3_s 0 {supplya*bit(trim, 3)}
RT3 trim3_s trim3 1k
VT2 trim2_s 0 {supplya*bit(trim, 2)}
RT2 trim2_s trim2 1k
VT1 trim1_s 0 {supplya*bit(trim, 1)}
RT1 trim1_s trim1 1k
VT0 trim0_s 0 {supplya*bit(trim, 0)}
RT0 trim0_s trim0 1k

* reference, bias and the array
XREF vdda 0 vref trim4 trim3 trim2 trim1 trim0 iref refgen
XBIAS vdda 0 iref vbp vbc biasgen
XARRAY vdda vbp vbc c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 b3 b2 b1 b0 csarray

* every cell steered to OUTP, gates at the levels that the latch drivers hold
VGON gate_on 0 0
VGOFF gate_off 0 {supplyd}
XSc1 c1 gpc1 gnc1 outp outn vdda swpair weight=16
RGPc1 gate_on gpc1 100
RGNc1 gate_off gnc1 100
XSc2 c2 gpc2 gnc2 outp outn vdda swpair weight=16
RGPc2 gate_on gpc2 100
RGNc2 gate_off gnc2 100
XSc3 c3 gpc3 gnc3 outp outn vdda swpair weight=16
RGPc3 gate_on gpc3 100
RGNc3 gate_off gnc3 100
XSc4 c4 gpc4 gnc4 outp outn vdda swpair weight=16
RGPc4 gate_on gpc4 100
RGNc4 gate_off gnc4 100
XSc5 c5 gpc5 gnc5 outp outn vdda swpair weight=16
RGPc5 gate_on gpc5 100
RGNc5 gate_off gnc5 100
XSc6 c6 gpc6 gnc6 outp outn vdda swpair weight=16
RGPc6 gate_on gpc6 100
RGNc6 gate_off gnc6 100
XSc7 c7 gpc7 gnc7 outp outn vdda swpair weight=16
RGPc7 gate_on gpc7 100
RGNc7 gate_off gnc7 100
XSc8 c8 gpc8 gnc8 outp outn vdda swpair weight=16
RGPc8 gate_on gpc8 100
RGNc8 gate_off gnc8 100
XSc9 c9 gpc9 gnc9 outp outn vdda swpair weight=16
RGPc9 gate_on gpc9 100
RGNc9 gate_off gnc9 100
XSc10 c10 gpc10 gnc10 outp outn vdda swpair weight=16
RGPc10 gate_on gpc10 100
RGNc10 gate_off gnc10 100
XSc11 c11 gpc11 gnc11 outp outn vdda swpair weight=16
RGPc11 gate_on gpc11 100
RGNc11 gate_off gnc11 100
XSc12 c12 gpc12 gnc12 outp outn vdda swpair weight=16
RGPc12 gate_on gpc12 100
RGNc12 gate_off gnc12 100
XSc13 c13 gpc13 gnc13 outp outn vdda swpair weight=16
RGPc13 gate_on gpc13 100
RGNc13 gate_off gnc13 100
XSc14 c14 gpc14 gnc14 outp outn vdda swpair weight=16
RGPc14 gate_on gpc14 100
RGNc14 gate_off gnc14 100
XSc15 c15 gpc15 gnc15 outp outn vdda swpair weight=16
RGPc15 gate_on gpc15 100
RGNc15 gate_off gnc15 100
XSb3 b3 gpb3 gnb3 outp outn vdda swpair weight=8
RGPb3 gate_on gpb3 100
RGNb3 gate_off gnb3 100
XSb2 b2 gpb2 gnb2 outp outn vdda swpair weight=4
RGPb2 gate_on gpb2 100
RGNb2 gate_off gnb2 100
XSb1 b1 gpb1 gnb1 outp outn vdda swpair weight=2
RGPb1 gate_on gpb1 100
RGNb1 gate_off gnb1 100
XSb0 b0 gpb0 gnb0 outp outn vdda swpair weight=1
RGPb0 gate_on gpb0 100
RGNb0 gate_off gnb0 100

* loads of the next stage
XLOAD outp outn vdda 0 loads

* Shipped trim code: its .control block runs first and leaves the run at the
* corner's temperature and supply with the tester's code
.include $ROOT/benches/array_trim.inc

.control
set num_threads=1
op

* cell currents through both switches of each pair
let current = vector(19)
let weight = vector(19)
let current[0] = abs(@n.xsc1.xmp.nsg13_lv_pmos[ids] + @n.xsc1.xmn.nsg13_lv_pmos[ids])
let weight[0] = 16
let current[1] = abs(@n.xsc2.xmp.nsg13_lv_pmos[ids] + @n.xsc2.xmn.nsg13_lv_pmos[ids])
let weight[1] = 16
let current[2] = abs(@n.xsc3.xmp.nsg13_lv_pmos[ids] + @n.xsc3.xmn.nsg13_lv_pmos[ids])
let weight[2] = 16
let current[3] = abs(@n.xsc4.xmp.nsg13_lv_pmos[ids] + @n.xsc4.xmn.nsg13_lv_pmos[ids])
let weight[3] = 16
let current[4] = abs(@n.xsc5.xmp.nsg13_lv_pmos[ids] + @n.xsc5.xmn.nsg13_lv_pmos[ids])
let weight[4] = 16
let current[5] = abs(@n.xsc6.xmp.nsg13_lv_pmos[ids] + @n.xsc6.xmn.nsg13_lv_pmos[ids])
let weight[5] = 16
let current[6] = abs(@n.xsc7.xmp.nsg13_lv_pmos[ids] + @n.xsc7.xmn.nsg13_lv_pmos[ids])
let weight[6] = 16
let current[7] = abs(@n.xsc8.xmp.nsg13_lv_pmos[ids] + @n.xsc8.xmn.nsg13_lv_pmos[ids])
let weight[7] = 16
let current[8] = abs(@n.xsc9.xmp.nsg13_lv_pmos[ids] + @n.xsc9.xmn.nsg13_lv_pmos[ids])
let weight[8] = 16
let current[9] = abs(@n.xsc10.xmp.nsg13_lv_pmos[ids] + @n.xsc10.xmn.nsg13_lv_pmos[ids])
let weight[9] = 16
let current[10] = abs(@n.xsc11.xmp.nsg13_lv_pmos[ids] + @n.xsc11.xmn.nsg13_lv_pmos[ids])
let weight[10] = 16
let current[11] = abs(@n.xsc12.xmp.nsg13_lv_pmos[ids] + @n.xsc12.xmn.nsg13_lv_pmos[ids])
let weight[11] = 16
let current[12] = abs(@n.xsc13.xmp.nsg13_lv_pmos[ids] + @n.xsc13.xmn.nsg13_lv_pmos[ids])
let weight[12] = 16
let current[13] = abs(@n.xsc14.xmp.nsg13_lv_pmos[ids] + @n.xsc14.xmn.nsg13_lv_pmos[ids])
let weight[13] = 16
let current[14] = abs(@n.xsc15.xmp.nsg13_lv_pmos[ids] + @n.xsc15.xmn.nsg13_lv_pmos[ids])
let weight[14] = 16
let current[15] = abs(@n.xsb3.xmp.nsg13_lv_pmos[ids] + @n.xsb3.xmn.nsg13_lv_pmos[ids])
let weight[15] = 8
let current[16] = abs(@n.xsb2.xmp.nsg13_lv_pmos[ids] + @n.xsb2.xmn.nsg13_lv_pmos[ids])
let weight[16] = 4
let current[17] = abs(@n.xsb1.xmp.nsg13_lv_pmos[ids] + @n.xsb1.xmn.nsg13_lv_pmos[ids])
let weight[17] = 2
let current[18] = abs(@n.xsb0.xmp.nsg13_lv_pmos[ids] + @n.xsb0.xmn.nsg13_lv_pmos[ids])
let weight[18] = 1

* DNL of each cell against its weight, with the LSB taken from the total
let total = mean(current) * length(current)
let lsb = total / 255
let dnl = abs(current / lsb - weight)
let dnl_lsb = vecmax(dnl)
let full_scale_ma = 1000 * total
let lsb_ua = 1e6 * lsb
print current / lsb
echo "full_scale_ma = $&full_scale_ma"
echo "lsb_ua = $&lsb_ua"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
