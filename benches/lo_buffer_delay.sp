LO buffer delay into the drawn switch gates

.include circuits/lo_buffer.spice
.include circuits/gm_core.spice
.include circuits/bias_mirror.spice

.param period={1/915e6}
.param edge=40p
.param width={period/2-edge}
.csparam supply={vdd}
.csparam lo_period={1/915e6}
.options method=gear reltol=1e-4 klu

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* The DAC reference sink needs a drain voltage
VDREF dacref 0 {vdd-0.5}

* drive the LO pins through 50 ohm
VLOP lops 0 pulse(0 {vdd} 100p {edge} {edge} {width} {period})
VLON lons 0 pulse({vdd} 0 100p {edge} {edge} {width} {period})
RLOP lops lop 50
RLON lons lon 50

* RF gates quiet at VB, IF drains held at the common mode of the corner
VHP hp 0 {vcm}
VHN hn 0 {vcm}

XLO vdd 0 lop lon vdd drva drvb lo_buffer
XCORE vdd 0 rfp rfn drva drvb hp hn gm_core
XBIAS vdd 0 iref vdd rfp rfn dacref bias_mirror

.control
set num_threads=1
save v(lop) v(drva)
echo "lo_buffer_delay: transient over four LO periods"
tran 0.5p 4.5n

* thresholds and the second period's edges
let half = 0.5*supply
let tstart = 0.1n + lo_period - 0.05n
meas tran lop_rise when v(lop)=$&half rise=1 td=$&tstart
meas tran lop_fall when v(lop)=$&half fall=1 td=$&lop_rise
meas tran drva_rise when v(drva)=$&half rise=1 td=$&lop_rise
meas tran drva_fall when v(drva)=$&half fall=1 td=$&lop_fall

* delay of each DRVA edge, judged on the slower
let rise_ps = 1e12*(drva_rise - lop_rise)
let fall_ps = 1e12*(drva_fall - lop_fall)
let lo_delay_ps = rise_ps
if fall_ps > rise_ps
  let lo_delay_ps = fall_ps
end
echo "drva_rise_delay_ps = $&rise_ps"
echo "drva_fall_delay_ps = $&fall_ps"
echo "lo_delay_ps = $&lo_delay_ps"
.endc

.end
