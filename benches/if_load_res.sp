shim-rail if_load resistance from each output to MID

.csparam supply={vdd}

* supply
VSUP vdd 0 {vdd}

* outputs held at the IF common mode of the corner, driven differentially
VTP ifp 0 dc {vcm} ac 0.5
VTN ifn 0 dc {vcm} ac 0.5 180

XDUT vdd 0 ifp ifn mid mid if_load

.control
set num_threads=1

* operating point of the absorbers
op
let mid_v = v(mid)
let absorber_ua = -1e6*i(vsup)/2
echo "mid_v = $&mid_v"
echo "absorber_ua = $&absorber_ua"

* MID stays still under a differential drive, so each output sees its own
* resistor in parallel with its absorber's output resistance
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
