* decap
.subckt decap VDDA VSSA

* Sixteen units of thin-oxide NMOS in inversion, each in series with its own
* rppd. The kit's MOS model has no channel resistance, so the 1 ohm that holds
* the package loop near a Q of 1 is drawn. Gate leakage is 7.9 uA a unit at ff,
* 85 C and 1.32 V.

XR1 VDDA G1 VSSA rppd w=20u l=1u b=0 ; 16.5 ohm, sixteen in parallel damp 418 pF with 1.03 ohm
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
XR9 VDDA G9 VSSA rppd w=20u l=1u b=0
XC9 VSSA G9 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR10 VDDA G10 VSSA rppd w=20u l=1u b=0
XC10 VSSA G10 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR11 VDDA G11 VSSA rppd w=20u l=1u b=0
XC11 VSSA G11 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR12 VDDA G12 VSSA rppd w=20u l=1u b=0
XC12 VSSA G12 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR13 VDDA G13 VSSA rppd w=20u l=1u b=0
XC13 VSSA G13 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR14 VDDA G14 VSSA rppd w=20u l=1u b=0
XC14 VSSA G14 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR15 VDDA G15 VSSA rppd w=20u l=1u b=0
XC15 VSSA G15 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
XR16 VDDA G16 VSSA rppd w=20u l=1u b=0
XC16 VSSA G16 VSSA VSSA sg13_lv_nmos w=400u l=5u ng=40
.ends decap
