shim-rail two-tone intermodulation

.include circuits/shim_rail.spice

* Tones at frf and frf+spacing, per-tone source amplitude for each level in dBm at the pins
.param flo=915e6 frf=920e6 spacing=0.4e6
* At -25 dBm per tone the envelope peak stays about 100 mV inside the absorbers' saturation
* margin at the fast corner, the tightest, so both levels sit in the weakly nonlinear range.
.param low=-35 high=-25 level={low}
.param tlo={1/flo} tedge=40p
.param tsettle=200n twindow=5u tstep=10p
.param arf={sqrt(200*1e-3*pwr(10, level/10))/2}
.csparam flo={flo} frf={frf} spacing={spacing} tsettle={tsettle} twindow={twindow} tstep={tstep}
.csparam low={low} high={high}

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* RF, two tones in series in each 50 Ohm half, AC-coupled to the pins
VRFP1 rfsp rfmp sin(0 {arf} {frf})
VRFP2 rfmp 0 sin(0 {arf} {frf+spacing})
VRFN1 rfsn rfmn sin(0 {-arf} {frf})
VRFN2 rfmn 0 sin(0 {-arf} {frf+spacing})
RSP rfsp rfcp 50
RSN rfsn rfcn 50
CCP rfcp rfp 10n
CCN rfcn rfn 10n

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

.options method=gear reltol=1e-4
.save v(rfp) v(rfn) v(ifp) v(ifn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep samples from just before the window, which holds whole periods of every tone
let tstart = tsettle-1n
let tstop = tsettle+twindow+1n
let tend = tsettle+twindow
echo "flo $&flo" > twotone.setup
echo "frf $&frf" >> twotone.setup
echo "spacing $&spacing" >> twotone.setup
echo "t0 $&tsettle" >> twotone.setup
echo "t1 $&tend" >> twotone.setup
echo "low $&low" >> twotone.setup
echo "high $&high" >> twotone.setup

* Run the low level, then the high one, each written on the uniform tstep grid
* The model's 2 ps step left 2.5 million points a level, which took the model bench 3.5 minutes
* a corner to read.
tran $&tstep $&tstop $&tstart
linearize v(rfp) v(rfn) v(ifp) v(ifn)
let rfd = v(rfp)-v(rfn)
let ifd = v(ifp)-v(ifn)
wrdata twotone_low.data rfd ifd
destroy all
alterparam level = $&high
reset
tran $&tstep $&tstop $&tstart
linearize v(rfp) v(rfn) v(ifp) v(ifn)
let rfd = v(rfp)-v(rfn)
let ifd = v(ifp)-v(ifn)
wrdata twotone_high.data rfd ifd
.endc
.end
