shim-rail 5 MHz injection at the RF pins, held and running

.include circuits/shim_rail.spice

.param flo=915e6 fif=5e6 tedge=40p couple=10p inject=2u
.param tlo={1/flo}
* Two windows of one IF period each, also whole numbers of LO periods, after the start-up.
* The injection's own start-up decays with the pins' 10 kOhm and 10 pF, and the running IF
* tone falls about 16 dB per 200 ns over the first 800 ns at tt, so the windows start late.
* A 20 ps step ceiling adds about 1 uV of 5 MHz at the IF, 100 dB under the held level,
* while 5 ps reads within 0.2 dB of a 20 ps run at reltol 1e-5.
.param tsettle=600n twindow=200n tmax=5p
.csparam fif={fif} inject={inject} tsettle={tsettle} twindow={twindow} tmax={tmax}

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* RF pins quiet, each coupled through its capacitor to a 50 Ohm termination
RSP rfcp 0 50
RSN rfcn 0 50
CCP rfcp rfp {couple}
CCN rfcn rfn {couple}

* 5 MHz differential current into RFP and out of RFN
IINP 0 rfp dc 0 ac 1 sin(0 {inject} {fif})
IINN rfn 0 dc 0 ac 1 sin(0 {inject} {fif})

* LO squares through 50 Ohm, starting with LOP high, so the operating point and the .ac
* hold phase A as the noise bench does
VLOP losp 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
VLON losn 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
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
.save v(rfp) v(rfn) v(ifp) v(ifn) v(lop) v(lon)

.control
set num_threads=1

* check the held phase at the operating point
op
let lo_held = v(lop)-v(lon)
echo "lo_held_v = $&lo_held"

* held level, per ampere injected
ac lin 1 $&fif $&fif
let inject_ua = 1e6*inject
echo "inject_ua = $&inject_ua"
let transfer = mag(v(ifp)-v(ifn))
let pin_transfer = mag(v(rfp)-v(rfn))
let held_mv = 1e3*inject*transfer
let held_gain = transfer/pin_transfer
let held_pin_mv = 1e3*inject*pin_transfer
echo "held_pin_mv = $&held_pin_mv"
echo "held_gain = $&held_gain"
echo "held_if_mv = $&held_mv"

* run the LO through both windows
let tstop = tsettle+2*twindow
tran 5p $&tstop 0 $&tmax

* correlate the pin and IF differences with the injected tone in each window
let tmiddle = tsettle+twindow
let tstop = tsettle+2*twindow
let omega = 2*pi*fif
let pins = v(rfp)-v(rfn)
let output = v(ifp)-v(ifn)
let pin_cos = pins*cos(omega*time)
let pin_sin = pins*sin(omega*time)
let if_cos = output*cos(omega*time)
let if_sin = output*sin(omega*time)
meas tran pin_cos_late integ pin_cos from=$&tmiddle to=$&tstop
meas tran pin_sin_late integ pin_sin from=$&tmiddle to=$&tstop
meas tran if_cos_early integ if_cos from=$&tsettle to=$&tmiddle
meas tran if_sin_early integ if_sin from=$&tsettle to=$&tmiddle
meas tran if_cos_late integ if_cos from=$&tmiddle to=$&tstop
meas tran if_sin_late integ if_sin from=$&tmiddle to=$&tstop
let running_pin_mv = 1e3*(2/twindow)*sqrt(pin_cos_late^2+pin_sin_late^2)
let early_uv = 1e6*(2/twindow)*sqrt(if_cos_early^2+if_sin_early^2)
let running_uv = 1e6*(2/twindow)*sqrt(if_cos_late^2+if_sin_late^2)
echo "running_pin_mv = $&running_pin_mv"
echo "running_if_early_uv = $&early_uv"
echo "running_if_uv = $&running_uv"

* how far the running IF tone lies below the held one
let below_db = 20*log10(1e3*ac1.held_mv/running_uv)
echo "injection_below_held_db = $&below_db"
.endc
.end
