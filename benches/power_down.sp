shim-rail power-down entry with the LO and IREF running

.include circuits/shim_rail.spice

.param flo=915e6 tedge=40p couple=10p
.param tlo={1/flo}
* EN falls after the mixer has run for 20 ns, and the current is read 1 us later
.param tfall=20n after=1u periods=10 loose=1 held=0
.csparam tlo={tlo} tfall={tfall} after={after} periods={periods} loose={loose} held={held} supply={vdd}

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

* LO squares through 50 Ohm, running throughout, or held with LOP low for the long record
* A held LO gets a period of a second, so that its sources set no breakpoints.
.param lo_period={tlo+held}
VLOP losp 0 pulse(0 {vdd*(1-held)} 0 {tedge} {tedge} {tlo/2-tedge} {lo_period})
VLON losn 0 pulse({vdd} {vdd*held} 0 {tedge} {tedge} {tlo/2-tedge} {lo_period})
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

* Integrate the supply current over each window of whole LO periods on a capacitor
* meas avg integrates the sampled current by trapezoids, which reads the LO edges' charge
* into VDD a few hundred nA wrong, and one integrator over the whole run leaves the window's
* few fC below the solver's tolerance on its voltage. Each capacitor here is integrated by the
* same method as the circuit's own charges, and only inside its window, a quarter period
* after an LOP rising edge.
.param window={periods*tlo}
.param wrun={(floor(tfall/tlo)-periods-0.75)*tlo}
.param w1={(floor((tfall+1u)/tlo)+1.25)*tlo}
.param w2={(floor((tfall+2u)/tlo)+1.25)*tlo}
.param w5={(floor((tfall+5u)/tlo)+1.25)*tlo}
.param w10={(floor((tfall+10u)/tlo)+1.25)*tlo}
.param w20={(floor((tfall+20u)/tlo)+1.25)*tlo}
.param w50={(floor((tfall+50u)/tlo)+1.25)*tlo}
.param w100={(floor((tfall+100u)/tlo)+1.25)*tlo}
.csparam window={window} wrun={wrun} w1={w1} w2={w2} w5={w5} w10={w10} w20={w20} w50={w50} w100={w100}
* gate of each window, whose corners are breakpoints
VGRUN grun 0 pwl(0 0 {wrun} 0 {wrun+1p} 1 {wrun+window} 1 {wrun+window+1p} 0)
BQRUN 0 qrun i=i(vsup)*v(grun)
CQRUN qrun 0 1p
RQRUN qrun 0 1e15
VG1 g1 0 pwl(0 0 {w1} 0 {w1+1p} 1 {w1+window} 1 {w1+window+1p} 0)
BQ1 0 q1 i=i(vsup)*v(g1)
CQ1 q1 0 10f
RQ1 q1 0 1e15
VG2 g2 0 pwl(0 0 {w2} 0 {w2+1p} 1 {w2+window} 1 {w2+window+1p} 0)
BQ2 0 q2 i=i(vsup)*v(g2)
CQ2 q2 0 10f
RQ2 q2 0 1e15
VG5 g5 0 pwl(0 0 {w5} 0 {w5+1p} 1 {w5+window} 1 {w5+window+1p} 0)
BQ5 0 q5 i=i(vsup)*v(g5)
CQ5 q5 0 10f
RQ5 q5 0 1e15
VG10 g10 0 pwl(0 0 {w10} 0 {w10+1p} 1 {w10+window} 1 {w10+window+1p} 0)
BQ10 0 q10 i=i(vsup)*v(g10)
CQ10 q10 0 10f
RQ10 q10 0 1e15
VG20 g20 0 pwl(0 0 {w20} 0 {w20+1p} 1 {w20+window} 1 {w20+window+1p} 0)
BQ20 0 q20 i=i(vsup)*v(g20)
CQ20 q20 0 10f
RQ20 q20 0 1e15
VG50 g50 0 pwl(0 0 {w50} 0 {w50+1p} 1 {w50+window} 1 {w50+window+1p} 0)
BQ50 0 q50 i=i(vsup)*v(g50)
CQ50 q50 0 10f
RQ50 q50 0 1e15
VG100 g100 0 pwl(0 0 {w100} 0 {w100+1p} 1 {w100+window} 1 {w100+window+1p} 0)
BQ100 0 q100 i=i(vsup)*v(g100)
CQ100 q100 0 10f
RQ100 q100 0 1e15

.options method=gear reltol=1e-4 klu
.save i(vsup) v(qrun) v(q1) v(q2) v(q5) v(q10) v(q20) v(q50) v(q100) v(ifp) v(ifn) v(iref) v(xdut.xtop.xcore.srca) v(xdut.xtop.xcore.srcb)

.control
set num_threads=1

* Run at the start-up bench's tolerances, as the long record runs do. loose=0 tightens them to
* reltol 1e-4 and a 50 ps ceiling, which read 35.4 nA at tt 1 us after EN falls against 37.5 nA.
if loose > 0
  option reltol=1e-3 trtol=20
end

* run from the operating point past the last window
let tlast = w1
foreach mark 2 5 10 20 50 100
  if after >= $mark*1e-6
    let tlast = w$mark
  end
end
let tstop = tlast + window + tlo/2
let ceiling = 50p + 250p*loose + 10n*held
tran 5p $&tstop 0 $&ceiling

* running current before EN falls
meas tran running_charge find v(qrun) at=$&tstop
let running_ua = -1e6*1p*running_charge/window
echo "running_current_ua = $&running_ua"

* current at each mark up to the last window, the last one judged
foreach mark 1 2 5 10 20 50 100
  if w$mark <= tlast
    meas tran mark_charge find v(q$mark) at=$&tstop
    let current_na = -1e9*10f*mark_charge/window
    echo "current_{$mark}us_na = $&current_na"
  end
end
echo "current_na = $&current_na"

* levels in the last window
let tend = tlast + window
meas tran level avg v(ifp) from=$&tlast to=$&tend
meas tran other avg v(ifn) from=$&tlast to=$&tend
meas tran pin avg v(iref) from=$&tlast to=$&tend
meas tran srca_low min v(xdut.xtop.xcore.srca) from=$&tlast to=$&tend
meas tran srcb_low min v(xdut.xtop.xcore.srcb) from=$&tlast to=$&tend
let if_cm_v = (level+other)/2
echo "if_cm_v = $&if_cm_v"
echo "iref_pin_v = $&pin"
echo "srca_min_v = $&srca_low"
echo "srcb_min_v = $&srcb_low"
.endc
.end
