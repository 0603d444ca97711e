shim-rail device probes at the operating point

* Schematic only. The extracted netlist renames and splits these devices, so this deck is
* kept out of every configuration that CI runs.

.include circuits/shim_rail.spice

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* RF quiet, AC-coupled through 50 Ohm
VRFP rfsp 0 0
VRFN rfsn 0 0
RSP rfsp rfcp 50
RSN rfsn rfcn 50
CCP rfcp rfp 10n
CCN rfcn rfn 10n

* LO as conv starts it, LOP low, so pair B is on
VLOP losp 0 0
VLON losn 0 {vdd}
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
op

* on transconductor currents
let id_on_ua = 1e6*@n.xdut.xtop.xcore.xmb1.nsg13_lv_nmos[ids]
let id_on_b2_ua = 1e6*@n.xdut.xtop.xcore.xmb2.nsg13_lv_nmos[ids]
echo "id_on_ua = $&id_on_ua"
echo "id_on_b2_ua = $&id_on_b2_ua"

* absorber saturation margin from the devices themselves
let absorber_p_ua = 1e6*@n.xdut.xtop.xload.xpp.nsg13_lv_pmos[ids]
let absorber_n_ua = 1e6*@n.xdut.xtop.xload.xpn.nsg13_lv_pmos[ids]
let device_margin_p_mv = 1e3*(@n.xdut.xtop.xload.xpp.nsg13_lv_pmos[vds] - @n.xdut.xtop.xload.xpp.nsg13_lv_pmos[vdss])
let device_margin_n_mv = 1e3*(@n.xdut.xtop.xload.xpn.nsg13_lv_pmos[vds] - @n.xdut.xtop.xload.xpn.nsg13_lv_pmos[vdss])
echo "absorber_p_ua = $&absorber_p_ua"
echo "absorber_n_ua = $&absorber_n_ua"
echo "device_margin_p_mv = $&device_margin_p_mv"
echo "device_margin_n_mv = $&device_margin_n_mv"
.endc
.end
