Yerix clocked tone for the model check
.include $ROOT/benches/common.inc
.option reltol=1e-3 method=gear itl4=100 klu

* reset for three clocks
VRST rst_s 0 pwl(0 0 {3*period+period/2} 0 {3*period+period/2+edge} {vddd})
RRST rst_s rst_n 50

* The sine bench's 64 codes, led by the last 8 of them so that the record
* from the first code on is one whole period of a periodic output.
ACODES [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] codes
.model codes d_source(input_file="$ROOT/benches/tone_codes.txt")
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
save v(outp) v(outn)
tran 0.5n 385n
let vdiff = v(outp) - v(outn)
wrdata tone.txt vdiff
.endc
.end
