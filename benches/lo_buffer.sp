LO buffer driving the real core

.include circuits/lo_buffer.spice
.include circuits/gm_core.spice
.include circuits/if_load.spice
.include circuits/bias_mirror.spice

.param period={1/915e6}
.param edge=40p
.param width={period/2-edge}
* KLU keeps the extracted core fast to factor
.options method=gear reltol=1e-4 klu

* Give the buffer and the core their own supplies, so buffer power and the source-node charge
* drawn by the switch inverters are read apart. Both sit at vdd.
VBUF vbuf 0 {vdd}
VCORE vcore 0 {vdd}
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* drive the LO pins through 50 ohm
VLOP lops 0 pulse(0 {vdd} 100p {edge} {edge} {width} {period})
VLON lons 0 pulse({vdd} 0 100p {edge} {edge} {width} {period})
RLOP lops lop 50
RLON lons lon 50

* RF pins quiet, AC-coupled through 50 ohm
VRFP rfsp 0 0
VRFN rfsn 0 0
RSP rfsp rfcp 50
RSN rfsn rfcn 50
CCP rfcp rfp 10n
CCN rfcn rfn 10n

XLO vbuf 0 lop lon vbuf drva drvb lo_buffer
XCORE vcore 0 rfp rfn drva drvb ifp ifn gm_core
XLOAD vdd 0 ifp ifn mid mid if_load
XBIAS vdd 0 iref vdd rfp rfn dacref bias_mirror

* The trim DAC's reference diode stands about 0.5 V below VDD
VDACREF vdd dacref 0.5

* wire estimates of the top level and the specified IF load
CWDA drva 0 8f
CWDB drvb 0 8f
CLP ifp 0 0.3p
CLN ifn 0 0.3p

.control
set num_threads=1
save v(lops) v(lop) v(lon) v(drva) v(drvb) v(xcore.srca) v(xcore.srcb) v(vbuf) i(vbuf) i(vcore) i(vlop)
echo "lo_buffer: transient over ten LO periods"
tran 0.5p 11.1n

* set thresholds from the supply
meas tran vsupply find v(vbuf) at=1n
let half = 0.5*vsupply
let low = 0.1*vsupply
let high = 0.9*vsupply

* skip four periods, then average over six
let period = 1/915e6
let tstart = 0.1n + 4*period
let tstop = tstart + 6*period
let tbefore = tstart - 0.05n

* find the pin edges
meas tran tlop_rise when v(lop)=$&half rise=1 td=$&tbefore
meas tran tlop_fall when v(lop)=$&half fall=1 td=$&tlop_rise
meas tran tlon_fall when v(lon)=$&half fall=1 td=$&tbefore
meas tran tlon_rise when v(lon)=$&half rise=1 td=$&tlon_fall

* LO path delay
meas tran delay_a_up trig v(lop) val=$&half rise=1 td=$&tbefore targ v(xcore.srca) val=$&half fall=1 td=$&tlop_rise
meas tran delay_a_down trig v(lop) val=$&half fall=1 td=$&tlop_rise targ v(xcore.srca) val=$&half rise=1 td=$&tlop_fall
meas tran delay_b_up trig v(lon) val=$&half rise=1 td=$&tlon_fall targ v(xcore.srcb) val=$&half fall=1 td=$&tlon_rise
meas tran delay_b_down trig v(lon) val=$&half fall=1 td=$&tbefore targ v(xcore.srcb) val=$&half rise=1 td=$&tlon_fall

* edges, 10 to 90 percent
meas tran drva_up trig v(drva) val=$&low rise=1 td=$&tlop_rise targ v(drva) val=$&high rise=1 td=$&tlop_rise
meas tran drva_down trig v(drva) val=$&high fall=1 td=$&tlop_fall targ v(drva) val=$&low fall=1 td=$&tlop_fall
meas tran drvb_up trig v(drvb) val=$&low rise=1 td=$&tlon_rise targ v(drvb) val=$&high rise=1 td=$&tlon_rise
meas tran drvb_down trig v(drvb) val=$&high fall=1 td=$&tlon_fall targ v(drvb) val=$&low fall=1 td=$&tlon_fall
meas tran srca_up trig v(xcore.srca) val=$&low rise=1 td=$&tlop_fall targ v(xcore.srca) val=$&high rise=1 td=$&tlop_fall
meas tran srca_down trig v(xcore.srca) val=$&high fall=1 td=$&tlop_rise targ v(xcore.srca) val=$&low fall=1 td=$&tlop_rise
meas tran srcb_up trig v(xcore.srcb) val=$&low rise=1 td=$&tlon_fall targ v(xcore.srcb) val=$&high rise=1 td=$&tlon_fall
meas tran srcb_down trig v(xcore.srcb) val=$&high fall=1 td=$&tlon_rise targ v(xcore.srcb) val=$&low fall=1 td=$&tlon_rise

* crossing of the two phases
meas tran tcross_up when v(drva)=v(drvb) rise=1 td=$&tbefore
meas tran tcross_down when v(drva)=v(drvb) fall=1 td=$&tcross_up
meas tran vcross_up find v(drva) at=$&tcross_up
meas tran vcross_down find v(drva) at=$&tcross_down

* supply current
meas tran ibuffer avg i(vbuf) from=$&tstart to=$&tstop
meas tran iswitch avg i(vcore) from=$&tstart to=$&tstop

* Take the pin capacitance from the charge of one rising LOP edge, so the
* Miller charge of stage 1 is counted as the source sees it.
meas tran tpin when v(lops)=$&low rise=1 td=$&tbefore
let tpin_end = tpin + 0.4n
meas tran qpin integ i(vlop) from=$&tpin to=$&tpin_end

* convert to printed units
let lo_delay_ps = 1e12*delay_a_up
let lo_delay_lop_fall_ps = 1e12*delay_a_down
let lo_delay_b_ps = 1e12*delay_b_up
let lo_delay_b_lon_fall_ps = 1e12*delay_b_down
let buffer_power_uw = -1e6*vsupply*ibuffer
let switch_power_uw = -1e6*vsupply*iswitch
let lo_power_uw = buffer_power_uw + switch_power_uw
let drva_rise_ps = 1e12*drva_up
let drva_fall_ps = 1e12*drva_down
let drvb_rise_ps = 1e12*drvb_up
let drvb_fall_ps = 1e12*drvb_down
let srca_rise_ps = 1e12*srca_up
let srca_fall_ps = 1e12*srca_down
let srcb_rise_ps = 1e12*srcb_up
let srcb_fall_ps = 1e12*srcb_down
let lop_cin_ff = -1e15*qpin/vsupply

* report
echo "lo_delay_ps = $&lo_delay_ps"
echo "lo_delay_lop_fall_ps = $&lo_delay_lop_fall_ps"
echo "lo_delay_b_ps = $&lo_delay_b_ps"
echo "lo_delay_b_lon_fall_ps = $&lo_delay_b_lon_fall_ps"
echo "lo_power_uw = $&lo_power_uw"
echo "buffer_power_uw = $&buffer_power_uw"
echo "switch_power_uw = $&switch_power_uw"
echo "drva_rise_ps = $&drva_rise_ps"
echo "drva_fall_ps = $&drva_fall_ps"
echo "drvb_rise_ps = $&drvb_rise_ps"
echo "drvb_fall_ps = $&drvb_fall_ps"
echo "srca_rise_ps = $&srca_rise_ps"
echo "srca_fall_ps = $&srca_fall_ps"
echo "srcb_rise_ps = $&srcb_rise_ps"
echo "srcb_fall_ps = $&srcb_fall_ps"
echo "drv_cross_up_v = $&vcross_up"
echo "drv_cross_down_v = $&vcross_down"
echo "lop_cin_ff = $&lop_cin_ff"
.endc

.end
