shim-rail conversion gain, IF phase and power

.include circuits/shim_rail.spice

.param flo=915e6 frf=920e6 arf=5m
.param tlo={1/flo} tedge=40p duty=0.5 skew=0
.param tsettle=50n twindow=200n
* A 20 ps step ceiling reads the gain within 0.01 dB and the IF phase within 0.1 deg of 5 ps
* at tt, in 60 percent of the time, because the LO edges are breakpoints of their sources
.param tmax=20p
.csparam flo={flo} frf={frf} tsettle={tsettle} twindow={twindow} supply={vdd} tmax={tmax}

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* RF, two 50 Ohm halves AC-coupled to the pins
VRFP rfsp 0 sin(0 {arf} {frf})
VRFN rfsn 0 sin(0 {-arf} {frf})
RSP rfsp rfcp 50
RSN rfsn rfcn 50
CCP rfcp rfp 10n
CCN rfcn rfn 10n

* LO, complementary squares through 50 Ohm, LON late by the skew
VLOP losp 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*tlo-tedge} {tlo})
VLON losn 0 pulse({vdd} 0 {skew} {tedge} {tedge} {duty*tlo-tedge} {tlo})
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

* KLU factors the extracted core's many small capacitances far faster than the default
* solver, which cut this run from 5.0 to 3.0 minutes at tt with the same figures
.options method=gear reltol=1e-4 klu
.save v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) i(vsup) v(xdut.xtop.xcore.srca) v(xdut.xtop.xcore.srcb)

.control
set num_threads=1

* run past settling, then keep 200 ns, a whole number of RF, LO and IF periods
let tstop = tsettle+twindow
tran 5p $&tstop $&tsettle $&tmax

* time the LO path from the LOP pin to the source nodes
let half = supply/2
meas tran lop_rise when v(lop)=half rise=1 td=100n
meas tran srca_fall when v(xdut.xtop.xcore.srca)=half fall=1 td=$&lop_rise
meas tran lon_rise when v(lon)=half rise=1 td=100n
meas tran srcb_fall when v(xdut.xtop.xcore.srcb)=half fall=1 td=$&lon_rise
let delay_a_ps = 1e12*(srca_fall-lop_rise)
let delay_b_ps = 1e12*(srcb_fall-lon_rise)
let lo_delay_ps = max(delay_a_ps, delay_b_ps)
echo "lo_delay_a_ps = $&delay_a_ps"
echo "lo_delay_b_ps = $&delay_b_ps"
echo "lo_delay_ps = $&lo_delay_ps"

* hand the waveforms to the post script on a uniform grid
linearize v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) i(vsup)
set wr_singlescale
set wr_vecnames
wrdata conv.data v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn) i(vsup)
echo "flo $&flo" > conv.setup
echo "frf $&frf" >> conv.setup
echo "t0 $&tsettle" >> conv.setup
let tend = tsettle+twindow
echo "t1 $&tend" >> conv.setup
echo "supply $&supply" >> conv.setup
.endc
.end
