shim-rail start-up from a supply ramp

.include circuits/shim_rail.spice

.param flo=915e6 tedge=40p couple=10p tramp=1u tstop=3.5u
.param tlo={1/flo}
.csparam flo={flo} tstop={tstop} supply={vdd}

* supply ramp from 0 V
VSUP vdd 0 pwl(0 0 {tramp} {vdd})

* Feed IREF as a PMOS mirror would, so the pin never rises above VDD. An ideal
* current source would drive the pin to volts while the supply is still low.
BIREF vdd iref i=10u*(1-exp(-max(v(vdd)-v(iref),0)/25m))

* RF pins quiet, each coupled through its capacitor to a 50 Ohm driver
RSP rfcp 0 50
RSN rfcn 0 50
CCP rfcp rfp {couple}
CCN rfcn rfn {couple}

* LO squares whose swing follows the supply, through 50 Ohm
VPHASE phase 0 pulse(0 1 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
BLOP losp 0 v=v(vdd)*v(phase)
BLON losn 0 v=v(vdd)*(1-v(phase))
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

* Loose tolerances and a 300 ps step ceiling read the strobed levels within 1.5 mV of reltol
* 1e-4, trtol 7 and a 50 ps ceiling, in a quarter of the time
.options method=gear reltol=1e-3 trtol=20 klu
.save v(vdd) v(ifp) v(ifn) v(xdut.xtop.xbias.vb) v(xdut.xtop.dacref)

.control
set num_threads=1

* ramp from the zero-volt operating point, no initial conditions
tran 50p $&tstop 0 300p

* hand the waveforms to the post script
set wr_singlescale
set wr_vecnames
wrdata startup.data v(vdd) v(ifp) v(ifn) v(xdut.xtop.xbias.vb) v(xdut.xtop.dacref)
echo "flo $&flo" > startup.setup
echo "tstop $&tstop" >> startup.setup
echo "supply $&supply" >> startup.setup
echo "start 0" >> startup.setup
.endc
.end
