* loads
.subckt loads OUTP OUTN VDDA VSSA

* on-chip loads
XRP OUTP RETURN VSSA rppd w=30u l=11.26u b=0 ; 99.9 ohm at tt, 338 um2 so the pair differs by 0.12% rms
XRN OUTN RETURN VSSA rppd w=30u l=11.26u b=0 ; matched to XRP

* shared return to the VSSA pad
* The whole full-scale current flows here, whichever load carries it. It is a
* plain resistor because signoff does not read the kit's Rparasitic as a wire load.
RWRET RETURN VSSA 0.5 ; Metal4 strap 10 um wide and 57 um long, 5.7 squares at 88 mohm/sq

* pad estimate, ESD pair and 200 fF of pad and route
XDPP VDDA OUTP VSSA diodevdd_2kv ; kit ESD pair
XDNP VDDA OUTP VSSA diodevss_2kv
XCP OUTP VSSA cap_cmim w=11.55u l=11.55u ; 200 fF
XDPN VDDA OUTN VSSA diodevdd_2kv
XDNN VDDA OUTN VSSA diodevss_2kv
XCN OUTN VSSA cap_cmim w=11.55u l=11.55u ; 200 fF
.ends loads
