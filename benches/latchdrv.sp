Yerix latch driver into its top-level load
.include $ROOT/cells/refgen.spice
.include $ROOT/cells/csarray.spice
.option num_threads=1 reltol=1e-4 method=gear itl4=100

* supplies through their package resistance
VSUPA vdda_s 0 {vdd}
RSUPA vdda_s VDDA 0.2
VSUPD vddd_s 0 {vddd}
RSUPD vddd_s VDDD 0.2

* the output stages' own VDDA feed, for their static current
VSUPO vddo_s 0 {vdd}
RSUPO vddo_s VDDAD 0.2

* reference and bias as in the top level, trim code 16
VREFS vref_s 0 0.6
RREFS vref_s VREF 1k
CREFS VREF 0 5p
VTRIM trim_s 0 {vdd}
RTRIM4 trim_s TRIM4 1k
XREF VDDA 0 VREF TRIM4 0 0 0 0 IREF refgen
XBIAS VDDA 0 IREF VBP VBC biasgen
XWBP VBP VDDA cparasitic c=250f
XWBC VBC VDDA cparasitic c=250f

* clock pin through 50 ohm into clkbuf, falling at 2.5 ns + k 5 ns
VCLKS clk_s 0 pulse({vddd} 0 2.5n 50p 50p 2.45n 5n)
RCLKS clk_s CLK 50
XCLK CLK CLKD VDDD 0 clkbuf
XWCLK CLKD 0 cparasitic c=100f

* The other 17 drivers of the top level load CLKD and hold code 0.
XI1 0 CLKD I1P I1N VDDD 0 VDDAD 0 latchdrv weight=16
XI2 0 CLKD I2P I2N VDDD 0 VDDAD 0 latchdrv weight=16
XI3 0 CLKD I3P I3N VDDD 0 VDDAD 0 latchdrv weight=16
XI4 0 CLKD I4P I4N VDDD 0 VDDAD 0 latchdrv weight=16
XI5 0 CLKD I5P I5N VDDD 0 VDDAD 0 latchdrv weight=16
XI6 0 CLKD I6P I6N VDDD 0 VDDAD 0 latchdrv weight=16
XI7 0 CLKD I7P I7N VDDD 0 VDDAD 0 latchdrv weight=16
XI8 0 CLKD I8P I8N VDDD 0 VDDAD 0 latchdrv weight=16
XI9 0 CLKD I9P I9N VDDD 0 VDDAD 0 latchdrv weight=16
XI10 0 CLKD I10P I10N VDDD 0 VDDAD 0 latchdrv weight=16
XI11 0 CLKD I11P I11N VDDD 0 VDDAD 0 latchdrv weight=16
XI12 0 CLKD I12P I12N VDDD 0 VDDAD 0 latchdrv weight=16
XI13 0 CLKD I13P I13N VDDD 0 VDDAD 0 latchdrv weight=16
XI14 0 CLKD I14P I14N VDDD 0 VDDAD 0 latchdrv weight=16
XI15 0 CLKD I15P I15N VDDD 0 VDDAD 0 latchdrv weight=16
XI16 0 CLKD I16P I16N VDDD 0 VDDAD 0 latchdrv weight=16
XI17 0 CLKD I17P I17N VDDD 0 VDDAD 0 latchdrv weight=16

* Data as from a logic buffer, 1 ns after the rising edge. The falls at
* 12.5 ns and 17.5 ns capture a 1 and a 0. The master follows the 0 at 16 ns
* while the slave holds the 1, and the 1 at 26 ns while it holds the 0.
VDATA data_s 0 pwl(0 0 11n 0 11.1n {vddd} 16n {vddd} 16.1n 0 26n 0 26.1n {vddd})
RDATA data_s D 200

* weight 16 with its 16 units, node C wire and gate wires
X16 D CLKD GP16 GN16 VDDD 0 VDDAD 0 latchdrv weight=16
XS16 C16 GP16 GN16 OUTP OUTN VDDA swpair weight=16
XWC16 C16 VDDA cparasitic c=60f
XWP16 GP16 0 cparasitic c=15f
XWN16 GN16 0 cparasitic c=15f
XU16_1 C16 VBP VBC VDDA csunit
XU16_2 C16 VBP VBC VDDA csunit
XU16_3 C16 VBP VBC VDDA csunit
XU16_4 C16 VBP VBC VDDA csunit
XU16_5 C16 VBP VBC VDDA csunit
XU16_6 C16 VBP VBC VDDA csunit
XU16_7 C16 VBP VBC VDDA csunit
XU16_8 C16 VBP VBC VDDA csunit
XU16_9 C16 VBP VBC VDDA csunit
XU16_10 C16 VBP VBC VDDA csunit
XU16_11 C16 VBP VBC VDDA csunit
XU16_12 C16 VBP VBC VDDA csunit
XU16_13 C16 VBP VBC VDDA csunit
XU16_14 C16 VBP VBC VDDA csunit
XU16_15 C16 VBP VBC VDDA csunit
XU16_16 C16 VBP VBC VDDA csunit

* weight 1 with its unit and its wires
X1 D CLKD GP1 GN1 VDDD 0 VDDAD 0 latchdrv weight=1
XS1 C1 GP1 GN1 OUTP OUTN VDDA swpair weight=1
XWC1 C1 VDDA cparasitic c=3.75f
XWP1 GP1 0 cparasitic c=15f
XWN1 GN1 0 cparasitic c=15f
XU1_1 C1 VBP VBC VDDA csunit

* output bus of 19 cells and the loads
XWOP OUTP 0 cparasitic c=475f
XWON OUTN 0 cparasitic c=475f
XLOAD OUTP OUTN VDDA 0 loads

.control
save CLK CLKD VDDD VDDAD GP1 GN1 GP16 GN16 C16 OUTP OUTN i(VSUPO)
tran 0.05n 28n

* clock thresholds from VDDD, gate thresholds from the output stages' VDDA
meas tran supply find v(VDDD) at=1n
let half = supply/2
meas tran supply_out find v(VDDAD) at=1n
let low = 0.1*supply_out
let high = 0.9*supply_out

* falling CLKD edges that capture a 1 and a 0
meas tran t_on when v(CLKD)=half fall=3
meas tran t_off when v(CLKD)=half fall=4
meas tran t_pin when v(CLK)=half fall=3

* crossing of GP and GN after each edge
meas tran x1_on when v(GP1)=v(GN1) cross=1 from=12.4n to=15n
meas tran x1_off when v(GP1)=v(GN1) cross=1 from=17.4n to=20n
meas tran x16_on when v(GP16)=v(GN16) cross=1 from=12.4n to=15n
meas tran x16_off when v(GP16)=v(GN16) cross=1 from=17.4n to=20n
meas tran v1_on find v(GP1) at=x1_on
meas tran v1_off find v(GP1) at=x1_off
meas tran v16_on find v(GP16) at=x16_on
meas tran v16_off find v(GP16) at=x16_off

* edge times, 10 to 90 percent, turn-on fall and turn-off rise
meas tran f1 trig v(GP1) val=high fall=1 from=12.4n targ v(GP1) val=low fall=1 from=12.4n
meas tran r1 trig v(GN1) val=low rise=1 from=12.4n targ v(GN1) val=high rise=1 from=12.4n
meas tran f16 trig v(GP16) val=high fall=1 from=12.4n targ v(GP16) val=low fall=1 from=12.4n
meas tran r16 trig v(GN16) val=low rise=1 from=12.4n targ v(GN16) val=high rise=1 from=12.4n

* lift of node C while the switches cross
meas tran c16_base find v(C16) at=12.4n
meas tran c16_peak max v(C16) from=12.4n to=14n

* Held-output disturbance. The output is read 0.1 ns before the data edge
* that the master follows, and every later point up to the next capture is
* compared with it, in LSB of this bench's 17-unit step.
let vdiff = v(OUTP) - v(OUTN)
meas tran level_on find vdiff at=15.9n
meas tran level_off find vdiff at=25.9n
meas tran on_max max vdiff from=15.9n to=17.45n
meas tran on_min min vdiff from=15.9n to=17.45n
meas tran off_max max vdiff from=25.9n to=27.45n
meas tran off_min min vdiff from=25.9n to=27.45n
let lsb = (level_on - level_off)/17
let held = max(max(on_max - level_on, level_on - on_min), max(off_max - level_off, level_off - off_min))/lsb

* Static VDDA current of all 19 output stages and the held gate levels,
* 0.1 ns before the master follows the 0 while the slave holds the 1
meas tran idrv_on find i(VSUPO) at=15.9n
meas tran idrv_off find i(VSUPO) at=25.9n
meas tran gp_low find v(GP16) at=15.9n
meas tran gn_high find v(GN16) at=15.9n
meas tran gp_high find v(GP16) at=25.9n
meas tran gn_low find v(GN16) at=25.9n
meas tran rail find v(VDDAD) at=15.9n
let static_ua = max(-idrv_on, -idrv_off)*1e6
let gate_low_mv = max(gp_low, gn_low)*1e3
let gate_high_mv = (rail - min(gn_high, gp_high))*1e3

* figures
let delay1 = max(x1_on - t_on, x1_off - t_off)*1e12
let delay16 = max(x16_on - t_on, x16_off - t_off)*1e12
let match = max(abs(x16_on - x1_on), abs(x16_off - x1_off))*1e12
let pin16 = (x16_on - t_pin)*1e12
let crossing1 = max(v1_on, v1_off)
let crossing16 = max(v16_on, v16_off)
let fall1 = f1*1e12
let rise1 = r1*1e12
let fall16 = f16*1e12
let rise16 = r16*1e12
let lift16 = (c16_peak - c16_base)*1e3
let lsbmv = lsb*1e3
echo "delay_w1_ps = $&delay1"
echo "delay_w16_ps = $&delay16"
echo "delay_match_ps = $&match"
echo "pin_to_crossing_ps = $&pin16"
echo "crossing_w1_v = $&crossing1"
echo "crossing_w16_v = $&crossing16"
echo "fall_w1_ps = $&fall1"
echo "rise_w1_ps = $&rise1"
echo "fall_w16_ps = $&fall16"
echo "rise_w16_ps = $&rise16"
echo "c_lift_w16_mv = $&lift16"
echo "lsb_mv = $&lsbmv"
echo "held_disturbance_lsb = $&held"
echo "driver_static_ua = $&static_ua"
echo "gate_low_mv = $&gate_low_mv"
echo "gate_below_vdda_mv = $&gate_high_mv"
.endc
.end
