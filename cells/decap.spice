* decap
.subckt decap VDDA VSSA

* Eight units of thin-oxide NMOS in inversion, each in series with its own
* rppd: 209 pF with 2.06 ohm, about 16,000 um2 of gate. The kit's MOS model has
* no channel resistance, so the damping is drawn. Eight units are the smallest
* of the sizes tried (4, 8 and 16 units) that settle in 2.5 ns at every corner
* (step bench, design notes). Gate leakage of the block is 9.9 uA at tt, 85 C
* and 1.2 V, and 63 uA at ff, 85 C and 1.32 V (83 uW).

XR1 VDDA G1 VSSA rppd w=20u l=1u b=0 ; 16.5 ohm, eight in parallel damp 209 pF with 2.06 ohm
XC1 VSSA G1 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40 ; 26 pF, 5 um fingers keep the real channel resistance under the rppd's
XR2 VDDA G2 VSSA rppd w=20u l=1u b=0
XC2 VSSA G2 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR3 VDDA G3 VSSA rppd w=20u l=1u b=0
XC3 VSSA G3 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR4 VDDA G4 VSSA rppd w=20u l=1u b=0
XC4 VSSA G4 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR5 VDDA G5 VSSA rppd w=20u l=1u b=0
XC5 VSSA G5 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR6 VDDA G6 VSSA rppd w=20u l=1u b=0
XC6 VSSA G6 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR7 VDDA G7 VSSA rppd w=20u l=1u b=0
XC7 VSSA G7 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR8 VDDA G8 VSSA rppd w=20u l=1u b=0
XC8 VSSA G8 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
.ends decap
