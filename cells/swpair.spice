* swpair
.subckt swpair C GP GN OUTP OUTN VDDA weight=1

* switches share an n-well tied to C, so no body effect lifts VSG
XMP OUTP GP C C sg13_lv_pmos w={5u*weight} l=0.3u ng={weight} ; 5 um per 8 uA keeps VSG under 0.55 V at ss_cold, L 0.3 um for lower VT
XMN OUTN GN C C sg13_lv_pmos w={5u*weight} l=0.3u ng={weight} ; matched to XMP

* Kick cancellation. Each dummy couples the opposite gate into an output with
* the switch's gate-drain overlap, so the edge that kicks OUTP down through XMP
* kicks it up again through XKP. Drain and source both sit on the output, so
* half the switch width gives the same overlap, and with VSG at most 0.21 V
* (OUTP at full scale, gate at 0 V) and the well at C the dummy never conducts.
XKP OUTP GN OUTP C sg13_lv_pmos w={2.5u*weight} l=0.3u ng={weight} ; GN into OUTP
XKN OUTN GP OUTN C sg13_lv_pmos w={2.5u*weight} l=0.3u ng={weight} ; GP into OUTN
.ends swpair
