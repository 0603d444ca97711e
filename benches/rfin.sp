shim-rail RF input impedance

.include circuits/shim_rail.spice

.param frf=920e6
.csparam frf={frf}

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* one ampere of test current between the RF pins
IRF rfn rfp dc 0 ac 1

* LO held in phase A through 50 Ohm
VLOP losp 0 {vdd}
VLON losn 0 0
RLP losp lop 50
RLN losn lon 50

* trim code 0
VT5 t5 0 0
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

* IF loads
CLP ifp 0 0.3p
CLN ifn 0 0.3p

XDUT vdd 0 rfp rfn lop lon ifp ifn iref vdd t5 t4 t3 t2 t1 t0 shim_rail

* estimated routes between the leaves
.include circuits/shim_rail_routes.spice
XROUTES 0 xdut.xtop.drva xdut.xtop.drvb ifp ifn rfp rfn xdut.xtop.dacref shim_rail_routes

.control
set num_threads=1

* The on pair and the off pair both load the pins, so one held phase stands for both
op
let rf_bias = (v(rfp)+v(rfn))/2
echo "rf_bias_v = $&rf_bias"
ac lin 1 $&frf $&frf

* differential impedance, and its parallel resistance and capacitance
let impedance = v(rfp)-v(rfn)
let admittance = 1/impedance
let zin_real_ohm = real(impedance)
let zin_imag_ohm = imag(impedance)
let rin_kohm = 1e-3/real(admittance)
let cin_ff = 1e15*imag(admittance)/(2*pi*frf)
let reflection = (impedance-100)/(impedance+100)
let s11_db = 20*log10(mag(reflection))
echo "zin_real_ohm = $&zin_real_ohm"
echo "zin_imag_ohm = $&zin_imag_ohm"
echo "rin_kohm = $&rin_kohm"
echo "cin_ff = $&cin_ff"
echo "s11_db = $&s11_db"
.endc
.end
