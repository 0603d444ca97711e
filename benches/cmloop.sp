shim-rail common-mode loop gain at the MID and CMG joint

.include circuits/shim_rail.spice

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* RF sources AC-coupled, quiet
VRF rfsp rfsn dc 0 ac 0
RSP rfsp rfcp 50
RSN rfsn rfcn 50
RREF rfsn 0 1g
CCP rfcp rfp 10n
CCN rfcn rfn 10n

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

* Break the loop at the joint. VINJ drives from MID toward CMG, and IINJ feeds the joint.
VINJ joint mid dc 0 ac 0
VGATE joint cmg dc 0
IINJ 0 joint dc 0 ac 0

XDUT vdd 0 rfp rfn lop lon ifp ifn iref vdd t5 t4 t3 t2 t1 t0 mid cmg shim_rail_core

* estimated routes between the leaves
.include circuits/shim_rail_routes.spice
XROUTES 0 xdut.drva xdut.drvb ifp ifn rfp rfn xdut.dacref shim_rail_routes

* Absorber copies outside the macro, the size of XPP and XPN in if_load. Unity sources copy
* the macro's VDD, CMG and IFP or IFN onto them, so they load no net of the macro and their
* own vdss is the absorbers' saturation voltage. VLIFT raises both copy drains for the swing.
.param absorber_w=40u absorber_l=0.5u absorber_ng=8
ECOPYS copys 0 vdd 0 1
ECOPYG copyg 0 cmg 0 1
BCOPYP copyp 0 v=v(ifp)+v(lift)
BCOPYN copyn 0 v=v(ifn)+v(lift)
VLIFT lift 0 dc 0
XABSORBERP copyp copyg copys copys sg13_lv_pmos w={absorber_w} l={absorber_l} ng={absorber_ng}
XABSORBERN copyn copyg copys copys sg13_lv_pmos w={absorber_w} l={absorber_l} ng={absorber_ng}

.control
set num_threads=1

* Absorber margin, V_SD from the macro's nets less the copy's vdss
op
let absorber_margin_p_mv = 1e3*(v(vdd) - v(ifp) - @n.xabsorberp.nsg13_lv_pmos[vdss])
let absorber_margin_n_mv = 1e3*(v(vdd) - v(ifn) - @n.xabsorbern.nsg13_lv_pmos[vdss])
echo "absorber_margin_p_mv = $&absorber_margin_p_mv"
echo "absorber_margin_n_mv = $&absorber_margin_n_mv"

* Raise the copy drains until each copy's vdss meets its V_SD
let lift_high = v(vdd) - min(v(ifp), v(ifn))
set lift_high = "$&lift_high"
destroy all
save all @n.xabsorberp.nsg13_lv_pmos[vdss] @n.xabsorbern.nsg13_lv_pmos[vdss]
dc vlift -0.5 $lift_high 1m
let headroom_p = v(copys) - v(copyp) - @n.xabsorberp.nsg13_lv_pmos[vdss]
let headroom_n = v(copys) - v(copyn) - @n.xabsorbern.nsg13_lv_pmos[vdss]
meas dc swing_p when headroom_p=0 fall=1
meas dc swing_n when headroom_n=0 fall=1
let absorber_swing_mv = 1e3*min(swing_p, swing_n)
echo "absorber_swing_mv = $&absorber_swing_mv"
destroy all
save all

* voltage injection
alter @vinj[acmag] = 1
ac dec 40 10k 10g
let tv = -v(mid)/v(cmg)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g
let ti = i(vinj)/i(vgate)

* combine both into the return ratio
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cm_gain_lf_db find loop_db at=10k
meas ac cm_gain_1meg_db find loop_db at=1meg
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover
let cm_crossover_mhz = crossover/1e6
let phase_margin_deg = 180 + phase_at_crossover
echo "cm_crossover_mhz = $&cm_crossover_mhz"

* refuse a loop too weak to set the common mode
if cm_gain_1meg_db < 10
  echo "cmloop: loop gain at 1 MHz is under 10 dB, no phase margin is reported"
else
  echo "phase_margin_deg = $&phase_margin_deg"
end

* differential IF pole, RF driven and the joint closed
alter @iinj[acmag] = 0
alter @vrf[acmag] = 1
ac dec 40 100k 1g
let held = db((v(ifp)-v(ifn))/(v(rfp)-v(rfn)))
meas ac held_lf_db find held at=100k
let held_corner = held_lf_db - 3
meas ac if_pole when held=held_corner fall=1
let if_pole_mhz = if_pole/1e6
echo "if_pole_mhz = $&if_pole_mhz"
.endc
.end
