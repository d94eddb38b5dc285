Load pair read as the tester reads it

* supplies of the ESD diodes
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0

* one pad at a time, 1 mA then 2 mA
IFORCEP 0 OUTP 0
IFORCEN 0 OUTN 0
XLOAD OUTP OUTN VDDA VSSA loads

.control
dc iforcep 1m 2m 1m
let outp_ohm = (v(outp)[1] - v(outp)[0]) / 1m
dc iforcen 1m 2m 1m
let outn_ohm = (v(outn)[1] - v(outn)[0]) / 1m
let mean_ohm = (dc1.outp_ohm + outn_ohm) / 2
let difference_pct = 100 * (dc1.outp_ohm - outn_ohm) / mean_ohm
echo "load_outp_ohm = $&dc1.outp_ohm"
echo "load_outn_ohm = $&outn_ohm"
echo "pair_difference_pct = $&difference_pct"
.endc
.end
