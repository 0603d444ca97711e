Bias mirror held off by EN

.include circuits/bias_mirror.spice
.include circuits/gm_core.spice

.options method=gear reltol=1e-4

* The reference has a supply of its own and cannot lift its pin above VDD
VSUP vdd 0 {vdd}
VREF vref 0 {vdd}
BIREF vref iref i=10u*(1-exp(-max(v(vref)-v(iref),0)/25m))

* The DAC reference sink needs a drain voltage
VDREF dacref 0 {vdd-0.5}

* EN falls at 10 ns from the running mirror
VEN en 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* The core, on a supply of its own, loads VB through its gates. Both switch
* drives are low as lo_buffer holds them with EN low, drains at the common mode.
VCORE vcore 0 {vdd}
VDA drva 0 0
VDB drvb 0 0
VHP hp 0 {vcm}
VHN hn 0 {vcm}

XDUT vcore 0 rfp rfn drva drvb hp hn gm_core
XBIAS vdd 0 iref en rfp rfn dacref bias_mirror

.control
set num_threads=1
save v(iref) v(xbias.vb) i(vsup) i(vref) i(vdref)

* running state
op
let vb_on_v = v(xbias.vb)
let iref_on_v = v(iref)
echo "vb_on_v = $&vb_on_v"
echo "iref_on_v = $&iref_on_v"

echo "bias_mirror_off: EN falls at 10 ns, transient to 1 us"
tran 1n 1u

* VB 10 ns after EN falls, and the last 100 ns
meas tran vb_avg avg v(xbias.vb) from=0.9u to=1u
meas tran vpin avg v(iref) from=0.9u to=1u
meas tran isupply avg i(vsup) from=0.9u to=1u
meas tran ireference avg i(vref) from=0.9u to=1u
meas tran idacref avg i(vdref) from=0.9u to=1u
meas tran vb_early find v(xbias.vb) at=20n

* currents drawn from each source, in nA
let vb_off_v = vb_avg
let iref_pin_off_v = vpin
let vb_10ns_after_v = vb_early
let supply_off_na = -1e9*isupply
let reference_off_na = -1e9*ireference
let total_off_na = supply_off_na + reference_off_na
let dacref_off_na = -1e9*idacref
echo "vb_off_v = $&vb_off_v"
echo "vb_10ns_after_v = $&vb_10ns_after_v"
echo "iref_pin_off_v = $&iref_pin_off_v"
echo "supply_off_na = $&supply_off_na"
echo "reference_off_na = $&reference_off_na"
echo "total_off_na = $&total_off_na"
echo "dacref_off_na = $&dacref_off_na"
.endc

.end
