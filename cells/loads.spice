* loads
.subckt loads OUTP OUTN VDDA VSSA

* on-chip loads
XRP OUTP VSSA VSSA rppd w=6u l=2.04u b=0 ; 99.9 ohm at tt, 6 um wide for 2 mA
XRN OUTN VSSA VSSA rppd w=6u l=2.04u b=0 ; matched to XRP

* pad estimate, ESD pair and 200 fF of pad and route
XDPP VDDA OUTP VSSA diodevdd_2kv ; kit ESD pair
XDNP VDDA OUTP VSSA diodevss_2kv
XCP OUTP VSSA cap_cmim w=11.55u l=11.55u ; 200 fF
XDPN VDDA OUTN VSSA diodevdd_2kv
XDNN VDDA OUTN VSSA diodevss_2kv
XCN OUTN VSSA cap_cmim w=11.55u l=11.55u ; 200 fF
.ends loads
