LO buffer phase skew and duty into the drawn switch gates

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
save v(lop) v(drva) v(drvb)
echo "lo_buffer_skew: transient over four LO periods"
tran 0.5p 4.5n

* LOP edges of the second period and the first of the third
let half = 0.5*supply
let tstart = 0.1n + lo_period - 0.05n
meas tran lop_rise when v(lop)=$&half rise=1 td=$&tstart
meas tran lop_fall when v(lop)=$&half fall=1 td=$&lop_rise
meas tran lop_next when v(lop)=$&half rise=1 td=$&lop_fall

* each phase's edges that answer them
meas tran drva_rise when v(drva)=$&half rise=1 td=$&lop_rise
meas tran drvb_fall when v(drvb)=$&half fall=1 td=$&lop_rise
meas tran drva_fall when v(drva)=$&half fall=1 td=$&lop_fall
meas tran drvb_rise when v(drvb)=$&half rise=1 td=$&lop_fall
meas tran drva_next when v(drva)=$&half rise=1 td=$&lop_next
meas tran drvb_next when v(drvb)=$&half fall=1 td=$&lop_next

* DRVA against DRVB at each LO edge, judged on the larger
let skew_rise_ps = 1e12*(drva_rise - drvb_fall)
let skew_fall_ps = 1e12*(drva_fall - drvb_rise)
let skew_ps = abs(skew_rise_ps)
if abs(skew_fall_ps) > skew_ps
  let skew_ps = abs(skew_fall_ps)
end

* high time of each phase in one LO period
let drva_duty_pct = 100*(drva_fall - drva_rise)/(drva_next - drva_rise)
let drvb_duty_pct = 100*(drvb_next - drvb_rise)/(drvb_next - drvb_fall)

* delays from the LOP pin
let drva_rise_delay_ps = 1e12*(drva_rise - lop_rise)
let drva_fall_delay_ps = 1e12*(drva_fall - lop_fall)

echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_ps = $&skew_ps"
echo "drva_duty_pct = $&drva_duty_pct"
echo "drvb_duty_pct = $&drvb_duty_pct"
echo "drva_rise_delay_ps = $&drva_rise_delay_ps"
echo "drva_fall_delay_ps = $&drva_fall_delay_ps"
.endc

.end
