* latchdrv
.subckt latchdrv D CLK GP GN VDDD VSSD VDDA VSSA weight=1

* The output stage scales with weight plus two, because the 15 fF gate wire is
* about two weights of switch gate. A pad stage of 17 - weight keeps the slave's
* load, and so the delay, the same at every weight.

* local clock
XCN CLKB CLK VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ; weak, so the slave's NMOS side opens one gate after its PMOS side
XCP CLKB CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=2 ; twice N for a mid-rail threshold

* master, transparent while CLK is high, M is the complement of D
XMDN MN D VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ; data at the rail, slow edges on purpose for less VDDD droop, M settles within 0.5 ns
XMCN M CLK MN VSSD sg13_lv_nmos w=0.3u l=0.13u ; clock next to M
XMCP M CLKB MP VDDD sg13_lv_pmos w=0.5u l=0.13u ; clock next to M
XMDP MP D VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ; data at the rail
XMIN MB M VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ; MB for the slave's second side, as slow as M
XMIP MB M VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XMKN M MB VSSD VSSD sg13_lv_nmos w=0.15u l=1u ; long keeper that the clocked stacks overpower at ss_cold
XMKP M MB VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u ; long keeper that the clocked stacks overpower at ss_cold

* Slave, transparent while CLK is low. Its clocked devices sit at SP and SN,
* so the master's next code reaches only the inner stack nodes while the
* slave holds. The PMOS side opens on CLK and the NMOS side one gate later on
* CLKB, so GP or GN, whichever falls, still starts first. The rising gate
* follows about half an edge later, and the charge that the two switch gates
* couple into node C largely cancels. Both switches are then off for about
* 50 ps (ss_hot) and node C rises about 30 mV, which the cascode's margin takes.
XSDPP SPP M VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=4 ; data at the rail, 5 um for an earlier GP fall
XSCPP SP CLK SPP VDDD sg13_lv_pmos w=5u l=0.13u ng=4 ; clock at SP
XSCNP SP CLKB SNP VSSD sg13_lv_nmos w=2.5u l=0.13u ng=2 ; clock at SP, GN starts to rise about 80 ps after GP starts to fall (ss_hot)
XSDNP SNP M VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=2 ; data at the rail, as wide as its clock device
XSDPN SPN MB VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=4 ; matched to XSDPP
XSCPN SN CLK SPN VDDD sg13_lv_pmos w=5u l=0.13u ng=4 ; matched to XSCPP
XSCNN SN CLKB SNN VSSD sg13_lv_nmos w=2.5u l=0.13u ng=2 ; matched to XSCNP
XSDNN SNN MB VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=2 ; matched to XSDNP

* slave keepers, a full cross-coupled pair so both held levels are driven
XSKNP SP SN VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ; the stacks overpower it at capture
XSKPP SP SN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XSKNN SN SP VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u
XSKPN SN SP VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u

* Output stage on the array's rails. An on switch holds node C one VSG above
* its gate, so the gate rail must be the array's own, and the gate charge of a
* step then stays in the VDDA domain. SP and SN arrive at VDDD levels; with
* VDDA 0.24 V above VDDD the PMOS whose input is high leaks (latchdrv bench).
XONP GP SP VSSA VSSA sg13_lv_nmos w={1u*(weight+2)} l=0.13u ng={2*(weight+2)} ; GP falls in about 125 ps at ss_hot
XOPP GP SP VDDA VDDA sg13_lv_pmos w={0.8u*(weight+2)} l=0.13u ng={2*(weight+2)} ; rise about 1.3 times the fall time, minimum L for the highest |VT|
XONN GN SN VSSA VSSA sg13_lv_nmos w={1u*(weight+2)} l=0.13u ng={2*(weight+2)} ; matched to XONP
XOPN GN SN VDDA VDDA sg13_lv_pmos w={0.8u*(weight+2)} l=0.13u ng={2*(weight+2)} ; matched to XOPP

* Pad with an unloaded copy of the output stage, on VDDD because it drives
* nothing. Weight 16 keeps one unit, because ngspice takes no zero-width device.
XDNP PADP SP VSSD VSSD sg13_lv_nmos w={1u*(17-weight)} l=0.13u ng={2*(17-weight)} ; pad
XDPP PADP SP VDDD VDDD sg13_lv_pmos w={0.8u*(17-weight)} l=0.13u ng={2*(17-weight)} ; pad
XDNN PADN SN VSSD VSSD sg13_lv_nmos w={1u*(17-weight)} l=0.13u ng={2*(17-weight)} ; pad
XDPN PADN SN VDDD VDDD sg13_lv_pmos w={0.8u*(17-weight)} l=0.13u ng={2*(17-weight)} ; pad
.ends latchdrv
