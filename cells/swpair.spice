* swpair
.subckt swpair C GP GN OUTP OUTN VDDA weight=1

* Switches in an n-well on VDDA. An on switch stays saturated while OUTP is
* below about its |VT|, and the body effect adds 70 to 90 mV of it at the fast
* hot corners. The well junction also stays off node C.
XMP OUTP GP C VDDA sg13_lv_pmos w={5u*weight} l=0.3u ng={weight} ; 5 um per 8 uA keeps VSG under 0.62 V at ss_cold with the body effect
XMN OUTN GN C VDDA sg13_lv_pmos w={5u*weight} l=0.3u ng={weight} ; matched to XMP

* Kick cancellation. Each dummy couples the opposite gate into an output with
* the switch's gate-drain overlap, so the edge that kicks OUTP down through XMP
* kicks it up again through XKP. Drain and source both sit on the output, so
* half the switch width gives the same overlap, and with VSG at most 0.21 V
* (OUTP at full scale, gate at 0 V) and the well at VDDA the dummy never conducts.
XKP OUTP GN OUTP VDDA sg13_lv_pmos w={2.5u*weight} l=0.3u ng={weight} ; GN into OUTP
XKN OUTN GP OUTN VDDA sg13_lv_pmos w={2.5u*weight} l=0.3u ng={weight} ; GP into OUTN
.ends swpair
