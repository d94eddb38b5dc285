* Package and chip grid

* One estimate for every supply and ground pin of the
* macro: bond wire, lead and grid of 0.5 nH and 0.5 ohm each, with the chip's
* own decoupling across each supply pair at the pins. The 1.2 ohm in series with
* the 200 pF damps the 1 nH loop to about Q = 1.
.subckt package SUPPLY GROUND PIN GROUNDPIN inductance=0.5n
RS SUPPLY SUPPLYR 0.5
LS SUPPLYR PIN {inductance}
RG GROUND GROUNDR 0.5
LG GROUNDR GROUNDPIN {inductance}
CDEC PIN DECAP 200p
RDEC DECAP GROUNDPIN 1.2
.ends package
