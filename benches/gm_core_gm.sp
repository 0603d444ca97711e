shim-rail gm_core held-phase transconductance

.include circuits/bias_mirror.spice

.param iref_dc=10u
.csparam supply={vdd}
.csparam mirror_ua={12*iref_dc*1e6}

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref {iref_dc}

* The DAC reference sink needs a drain voltage
VDREF dacref 0 {vdd-0.5}

* RF gates at VB from the rppd resistors, with a 1 V differential test signal in series
VGP gp rfp dc 0 ac 0.5
VGN gn rfn dc 0 ac 0.5 180

* drains held at the IF common mode of the corner
VHP hp 0 {vcm}
VHN hn 0 {vcm}

* switch drives, pair A on first
VDA drva 0 {vdd}
VDB drvb 0 0

XDUT vdd 0 gp gn drva drvb hp hn gm_core
XBIAS vdd 0 iref vdd rfp rfn dacref bias_mirror

.control
set num_threads=1

* pair A on
* VB sits behind the enable gate, so it is read on the labelled diode node and the
* IREF pin is printed beside it to show the drop across the gate.
op
let vb_v = v(xbias.vb)
let iref_pin_v = v(iref)
let id_a_ua = -1e6*(i(vhp)+i(vhn))/2
echo "vb_v = $&vb_v"
echo "iref_pin_v = $&iref_pin_v"
echo "id_a_ua = $&id_a_ua"
let mirror_ratio = id_a_ua/mirror_ua
echo "mirror_ratio = $&mirror_ratio"
ac lin 1 1k 1k
let gm_a_ms = 1e3*real(i(vhp)-i(vhn))
echo "gm_a_ms = $&gm_a_ms"

* pair B on, whose drains are the other way round
alter vda dc = 0
alter vdb dc = $&supply
op
let id_b_ua = -1e6*(i(vhp)+i(vhn))/2
echo "id_b_ua = $&id_b_ua"
let mirror_ratio = id_b_ua/mirror_ua
echo "mirror_ratio = $&mirror_ratio"
ac lin 1 1k 1k
let gm_b_ms = 1e3*real(i(vhn)-i(vhp))
echo "gm_b_ms = $&gm_b_ms"

* the row judges the weaker pair
let gm_ms = ac1.gm_a_ms
if gm_b_ms < gm_ms
  let gm_ms = gm_b_ms
end
echo "gm_ms = $&gm_ms"
.endc
.end
