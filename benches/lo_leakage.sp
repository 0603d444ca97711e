shim-rail LO leakage at the RF driver

.include circuits/shim_rail.spice

.param flo=915e6 tedge=40p couple=10p
.param tlo={1/flo}
* Start-up from the operating point, then two equal windows of whole LO periods
.param settle=20 periods=20
* A 10 ps step ceiling reads the 2fLO tone 0.33 dB high at tt and leaves a floor near
* -120 dBm, while 5 ps is within 0.01 dB of 2 ps
.param tmax=5p
.csparam flo={flo} tlo={tlo} settle={settle} periods={periods} tmax={tmax}

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* RF pins quiet, each coupled through its capacitor to a 50 Ohm termination
RSP rfcp 0 50
RSN rfcn 0 50
CCP rfcp rfp {couple}
CCN rfcn rfn {couple}

* LO, complementary squares through 50 Ohm
VLOP losp 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
VLON losn 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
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

.options method=gear reltol=1e-4 klu
.save v(rfcp) v(rfcn)

.control
set num_threads=1

* run from the operating point through both windows, a little past the second
let tstop = (settle+2*periods)*tlo+20p
tran 5p $&tstop 0 $&tmax

* hand the driver-side waveforms to the post script
set wr_singlescale
set wr_vecnames
wrdata lo_leakage.data v(rfcp) v(rfcn)
echo "flo $&flo" > lo_leakage.setup
echo "settle $&settle" >> lo_leakage.setup
echo "periods $&periods" >> lo_leakage.setup
.endc
.end
