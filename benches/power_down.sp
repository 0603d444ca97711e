shim-rail power-down entry with the LO and IREF running

.include circuits/shim_rail.spice

.param flo=915e6 tedge=40p couple=10p
.param tlo={1/flo}
* EN falls after the mixer has run for 20 ns, and the current is read 1 us later
.param tfall=20n after=1u periods=10
.csparam tlo={tlo} tfall={tfall} after={after} periods={periods} supply={vdd}

* supply, and EN from the running state to low
VSUP vdd 0 {vdd}
VEN en 0 pwl(0 {vdd} {tfall} {vdd} {tfall+100p} 0)

* Feed IREF as a PMOS mirror from VDD would, so the pin stops at its compliance when the
* macro lets go of it. Its current comes from the same supply and is counted there.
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

* Integrate the supply current on a capacitor of its own
* meas avg integrates the sampled current by trapezoids, which reads the LO edges' charge
* into VDD a few hundred nA wrong. The capacitor is integrated by the same method as the
* circuit's own charges, so a window of whole periods reads their true net.
FQ 0 charge VSUP 1
CQ charge 0 1n
RQ charge 0 1e15
.ic v(charge)=0

.options method=gear reltol=1e-4 klu
.save i(vsup) v(charge) v(ifp) v(ifn) v(iref) v(xdut.xtop.xcore.srca) v(xdut.xtop.xcore.srcb)

.control
set num_threads=1

* run from the running operating point to the reading window
let tstart = tfall + after
let tstop = tstart + periods*tlo
tran 5p $&tstop 0 50p

* running current just before EN falls, over whole LO periods
let before = tfall - 10*tlo
meas tran running_start find v(charge) at=$&before
meas tran running_end find v(charge) at=$&tfall
let running_ua = -1e6*1n*(running_end-running_start)/(tfall-before)
echo "running_current_ua = $&running_ua"

* current and levels over whole LO periods 1 us after EN falls
meas tran charge_start find v(charge) at=$&tstart
meas tran charge_end find v(charge) at=$&tstop
meas tran level avg v(ifp) from=$&tstart to=$&tstop
meas tran other avg v(ifn) from=$&tstart to=$&tstop
meas tran pin avg v(iref) from=$&tstart to=$&tstop
meas tran srca_low min v(xdut.xtop.xcore.srca) from=$&tstart to=$&tstop
meas tran srcb_low min v(xdut.xtop.xcore.srcb) from=$&tstart to=$&tstop
let current_na = -1e9*1n*(charge_end-charge_start)/(tstop-tstart)
let if_cm_v = (level+other)/2
echo "current_na = $&current_na"
echo "if_cm_v = $&if_cm_v"
echo "iref_pin_v = $&pin"
echo "srca_min_v = $&srca_low"
echo "srcb_min_v = $&srcb_low"
.endc
.end
