shim-rail running LO with the reference missing

.include circuits/shim_rail.spice

.param flo=915e6 tedge=40p
.param tlo={1/flo}
.csparam tlo={tlo} supply={vdd}

* supply, and the reference off
VSUP vdd 0 {vdd}
IREF vdd iref 0

* RF pins quiet, coupled to 50 Ohm drivers
RSP rfcp 0 50
RSN rfcn 0 50
CCP rfcp rfp 10p
CCN rfcn rfn 10p

* LO squares through 50 Ohm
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
.save v(ifp) v(ifn) i(vsup)

.control
set num_threads=1

* IREF off, the LO running from the operating point with LOP low
let tend = 120*tlo
set tend = "$&tend"
tran 5p $tend
let tstart = 100*tlo
let tstop = 120*tlo
meas tran current avg i(vsup) from=$&tstart to=$&tstop
meas tran level avg v(ifp) from=$&tstart to=$&tstop
meas tran other avg v(ifn) from=$&tstart to=$&tstop
let noref_power_uw = -1e6*supply*current
let noref_if_cm_v = (level+other)/2
echo "noref_power_uw = $&noref_power_uw"
echo "noref_if_cm_v = $&noref_if_cm_v"
.endc
.end
