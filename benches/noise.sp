shim-rail input-referred noise, held-phase estimate

* input_nv is an estimate from .noise with the switches held in one LO phase, scaled by pi/2,
* because ngspice has no periodic noise analysis and its devices are silent in transient.

.include circuits/shim_rail.spice

* Coupling this large lets each pin see about 50 Ohm at 5 MHz, as it does at 920 MHz
.param fif=5e6 couple=10n
.csparam fif={fif}

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* RF, one differential source between noiseless 50 Ohm halves
VRF rfsp rfsn dc 0 ac 1
RSP rfsp rfcp 50 noisy=0
RSN rfsn rfcn 50 noisy=0
RREF rfsn 0 1g noisy=0
CCP rfcp rfp {couple}
CCN rfcn rfn {couple}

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

* gain from the differential pin voltage in the held phase
ac lin 1 $&fif $&fif
let held_gain = mag((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
echo "held_gain = $&held_gain"

* output density, referred to the pins and scaled by pi/2 for the running mixer
noise v(ifp,ifn) vrf lin 1 $&fif $&fif 1
setplot noise1
let output_nv = 1e9*onoise_spectrum
let input_nv = (pi/2)*output_nv/ac1.held_gain
echo "output_nv = $&output_nv"
echo "input_nv = $&input_nv"

* Pick the poly resistors out of the device list by the cell above them, because extraction
* renames every device inside a drawn cell. wave.tcl writes no command file when a group
* is missing or a resistor is silent, and the source line then stops the run. Only a resistor
* that cells.spice shows with both ends on one net (a drawn dummy) may be silent.
set filetype=ascii
write noise_devices.raw
shell tclsh $ROOT/scripts/wave.tcl noise_list noise_devices.raw noise_list.cmd cells.spice rppd xdut.xtop.xbias rsil xdut.xtop.xload
source noise_list.cmd

* rppd worst single device, rsil both together, referred to the pins in the held phase
let rppd_out_nv = 1e9*rppd_worst_out
let rppd_in_nv = rppd_out_nv/ac1.held_gain
let rppd_share_pct = 100*(rppd_total_out/onoise_spectrum)^2
let rsil_out_nv = 1e9*rsil_total_out
let rsil_in_nv = rsil_out_nv/ac1.held_gain
let rsil_share_pct = 100*(rsil_total_out/onoise_spectrum)^2
echo "rppd_count = $&rppd_count"
echo "rppd_out_nv = $&rppd_out_nv"
echo "rppd_in_nv = $&rppd_in_nv"
echo "rppd_share_pct = $&rppd_share_pct"
echo "rsil_count = $&rsil_count"
echo "rsil_dummies = $&rsil_dummies"
echo "rsil_out_nv = $&rsil_out_nv"
echo "rsil_in_nv = $&rsil_in_nv"
echo "rsil_share_pct = $&rsil_share_pct"
.endc
.end
