* biasgen
.subckt biasgen VDDA VSSA IREF VBP VBC

* reference stack, two array units and an on switch
XMS1 S1 VBP VDDA VDDA sg13_lv_pmos w=6u l=1.33u ; array unit source, same W, L and orientation
XMC1 CREF VBC S1 VDDA sg13_lv_pmos w=8u l=0.4u ; array unit cascode
XMS2 S2 VBP VDDA VDDA sg13_lv_pmos w=6u l=1.33u ; second unit, so 16 uA of IREF gives unit current density
XMC2 CREF VBC S2 VDDA sg13_lv_pmos w=8u l=0.4u
XMSW IREF VSSA CREF VDDA sg13_lv_pmos w=10u l=0.3u ng=2 ; always-on switch of weight 2, well on VDDA as in the array, so the stack sees a real switch node

* diode connection through a filter, carries no DC current
XRF IREF VBP VSSA rppd w=2u l=2u b=0 ; about 300 ohm, small against the 20 pF of array gates so the diode loop stays single-pole
XCBP VDDA VBP cap_cmim w=20u l=20u ; 0.6 pF, holds VBP to VDDA

* VBC diode, one PMOS that sits one source VSD plus one cascode VSG below VDDA
XMBC VBC VBC VDDA VDDA sg13_lv_pmos w=13.5u l=3u ; sets VBC where source and cascode margins balance at ss_hot at the shipped code 22, about 55 mV each; 12.5 um left the cascode 43 mV, 14 um the source 48 mV
XMNS VBC NB VSSA VSSA sg13_lv_nmos w=32u l=2u ; four times XMND, wide so it stays saturated with VBC near 0.23 V at ss
XCBC VDDA VBC cap_cmim w=40u l=40u ; 2.4 pF against about 0.6 pF of cascode gate-drain charge from the C nodes

* sink bias, a half unit source from VBP into an NMOS diode
XMPB NB VBP VDDA VDDA sg13_lv_pmos w=3u l=1.33u ; half unit, about 4 uA
XMND NB NB VSSA VSSA sg13_lv_nmos w=8u l=2u ; mirror for XMNS, low VGS
.ends biasgen
