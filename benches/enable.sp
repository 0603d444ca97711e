shim-rail enable from power-down with the LO and IREF running

.include circuits/shim_rail.spice

.param flo=915e6 tedge=40p couple=10p
.param tlo={1/flo}
* EN rises after 20 ns of power-down with the LO running
.param trise=20n tstop=3.5u
.csparam flo={flo} trise={trise} tstop={tstop} supply={vdd}

* supply, and EN from low to high
VSUP vdd 0 {vdd}
VEN en 0 pwl(0 0 {trise} 0 {trise+100p} {vdd})

* Feed IREF as a PMOS mirror from VDD would, so the pin sits at its compliance while
* the macro is powered down
BIREF vdd iref i=10u*(1-exp(-max(v(vdd)-v(iref),0)/25m))

* RF pins quiet, each coupled through its capacitor to a 50 Ohm driver
RSP rfcp 0 50
RSN rfcn 0 50
CCP rfcp rfp {couple}
CCN rfcn rfn {couple}

* LO squares through 50 Ohm, running throughout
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

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 shim_rail

* estimated routes between the leaves
.include circuits/shim_rail_routes.spice
XROUTES 0 xdut.xtop.drva xdut.xtop.drvb ifp ifn rfp rfn xdut.xtop.dacref shim_rail_routes

* the start-up bench's tolerances, which read its strobed levels within 1.5 mV
.options method=gear reltol=1e-3 trtol=20 klu
.save v(vdd) v(ifp) v(ifn) v(xdut.xtop.xbias.vb) v(xdut.xtop.dacref)

.control
set num_threads=1

* from the EN-low operating point
tran 50p $&tstop 0 300p

* hand the waveforms to the post script
set wr_singlescale
set wr_vecnames
wrdata enable.data v(vdd) v(ifp) v(ifn) v(xdut.xtop.xbias.vb) v(xdut.xtop.dacref)
echo "flo $&flo" > enable.setup
echo "tstop $&tstop" >> enable.setup
echo "supply $&supply" >> enable.setup
echo "start $&trise" >> enable.setup
.endc
.end
