shim-rail if_load resistance from each output to MID

.include circuits/gm_core.spice
.include circuits/bias_mirror.spice

.csparam supply={vdd}

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* outputs held at the IF common mode of the corner, driven differentially
VTP ifp 0 dc {vcm} ac 0.5
VTN ifn 0 dc {vcm} ac 0.5 180

* pair A on, its gates at VB from the bias mirror with the RF quiet
VDA drva 0 {vdd}
VDB drvb 0 0
VDREF dacref 0 {vdd-0.5}

XDUT vdd 0 ifp ifn mid mid if_load
XCORE vdd 0 rfp rfn drva drvb ifp ifn gm_core
XBIAS vdd 0 iref vdd rfp rfn dacref bias_mirror

.control
set num_threads=1

* operating point of the absorbers
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"

* MID stays still under a differential drive, so each output sees its own resistor in
* parallel with its absorber's and the on transconductor's output resistance
ac lin 1 1k 1k
let r_ifp_kohm = 1e-3*real(v(ifp)/(-i(vtp)))
let r_ifn_kohm = 1e-3*real(v(ifn)/(-i(vtn)))
let mid_ac_mv = 1e3*mag(v(mid))
echo "r_ifp_kohm = $&r_ifp_kohm"
echo "r_ifn_kohm = $&r_ifn_kohm"
echo "mid_ac_mv = $&mid_ac_mv"

* the row judges both outputs
echo "r_kohm = $&r_ifp_kohm"
echo "r_kohm = $&r_ifn_kohm"
.endc
.end
