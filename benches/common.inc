* Yerix bench fixture
.include $ROOT/cells/refgen.spice
.include $ROOT/cells/yerix_analog.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/macro.inc

.param period=5n edge=50p trim=16 supply0=1 ramp=1u dip=1 clockstart=5n clockcycles=1e6
.param trim2={trim} trim3={trim} trimat2=1 trimat3=1
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n+1))}

* Trimming convention of benches/static_path.py: with trimming=1 every supply and
* the trim store sit at the tester's 1.2 V from t=0, for the operating point of
* shipped_trim.inc; with trimming=0 the fixture is the run's own.
.param trimming=0 cornera={vdd} cornerd={vddd}
.param supplya={trimming ? 1.2 : cornera} supplyd={trimming ? 1.2 : cornerd}
.param starta={trimming ? 1.2 : cornera*supply0} startd={trimming ? 1.2 : cornerd*supply0}

* VDDD and VDDL ramp and cycle vdddlate after VDDA (a start-up with VDDD late)
.param vdddlate=0

* supplies, ramped up from supply0 x nominal and cycled to 0 at dip
VSUPA vdda_s 0 pwl(0 {starta} {ramp} {supplya} {dip} {supplya} {dip+ramp} 0 {dip+2*ramp} 0 {dip+3*ramp} {supplya})
VSUPD vddd_s 0 pwl(0 {startd} {ramp} {supplyd} {dip} {supplyd} {dip+ramp} 0 {dip+2*ramp} 0 {dip+3*ramp} {supplyd}) td={vdddlate}
VSUPL vddl 0 pwl(0 {startd} {ramp} {supplyd} {dip} {supplyd} {dip+ramp} 0 {dip+2*ramp} 0 {dip+3*ramp} {supplyd}) td={vdddlate}

* package and chip grid on every supply and ground pin
.include $ROOT/benches/package.inc
XPKGA vdda_s 0 vdda vssa package
XPKGD vddd_s 0 vddd vssd package

* reference through a real source impedance
VREFS vref_s 0 0.6
RREFS vref_s vref 1k
CREFS vref 0 5p

* clock through 50 ohm, clockcycles rising edges at clockstart + k x period
VCLKS clk_s 0 pulse(0 {vddd} {clockstart} {edge} {edge} {period/2-edge} {period} {clockcycles})
RCLKS clk_s clk 50

* static trim inputs from the trim store, rewritten at trimat2 and trimat3
VT4 trim4_s 0 pwl(0 {supplya*bit(trim,4)} {trimat2} {supplya*bit(trim,4)} {trimat2+edge} {supplya*bit(trim2,4)} {trimat3} {supplya*bit(trim2,4)} {trimat3+edge} {supplya*bit(trim3,4)})
VT3 trim3_s 0 pwl(0 {supplya*bit(trim,3)} {trimat2} {supplya*bit(trim,3)} {trimat2+edge} {supplya*bit(trim2,3)} {trimat3} {supplya*bit(trim2,3)} {trimat3+edge} {supplya*bit(trim3,3)})
VT2 trim2_s 0 pwl(0 {supplya*bit(trim,2)} {trimat2} {supplya*bit(trim,2)} {trimat2+edge} {supplya*bit(trim2,2)} {trimat3} {supplya*bit(trim2,2)} {trimat3+edge} {supplya*bit(trim3,2)})
VT1 trim1_s 0 pwl(0 {supplya*bit(trim,1)} {trimat2} {supplya*bit(trim,1)} {trimat2+edge} {supplya*bit(trim2,1)} {trimat3} {supplya*bit(trim2,1)} {trimat3+edge} {supplya*bit(trim3,1)})
VT0 trim0_s 0 pwl(0 {supplya*bit(trim,0)} {trimat2} {supplya*bit(trim,0)} {trimat2+edge} {supplya*bit(trim2,0)} {trimat3} {supplya*bit(trim2,0)} {trimat3+edge} {supplya*bit(trim3,0)})
RT4 trim4_s trim4 1k
RT3 trim3_s trim3 1k
RT2 trim2_s trim2 1k
RT1 trim1_s trim1 1k
RT0 trim0_s trim0 1k

XDUT vdda vddd vssa vssd vddl clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 vref outp outn yerix

* Shipped trim code: its .control block runs before the deck's own, and leaves
* the run at the corner's temperature and supplies with the tester's code
.include $ROOT/benches/shipped_trim.inc
