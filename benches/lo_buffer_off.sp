LO buffer held off by EN with the LO running

.include circuits/lo_buffer.spice
.include circuits/gm_core.spice
.include circuits/bias_mirror.spice

.param period={1/915e6}
.param edge=40p
.param width={period/2-edge}
.csparam supply={vdd}
.csparam lo_period={1/915e6}
.options method=gear reltol=1e-4 klu

* The buffer and the core have supplies of their own, so each current is read apart
VBUF vbuf 0 {vdd}
VCORE vcore 0 {vdd}
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* The DAC reference sink needs a drain voltage
VDREF dacref 0 {vdd-0.5}

* drive the LO pins through 50 ohm
VLOP lops 0 pulse(0 {vdd} 100p {edge} {edge} {width} {period})
VLON lons 0 pulse({vdd} 0 100p {edge} {edge} {width} {period})
RLOP lops lop 50
RLON lons lon 50

* EN falls after two LO periods, the bias stays on
VEN en 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0)

* RF gates quiet at VB, IF drains held at the common mode of the corner
VHP hp 0 {vcm}
VHN hn 0 {vcm}

XLO vbuf 0 lop lon en drva drvb lo_buffer
XCORE vcore 0 rfp rfn drva drvb hp hn gm_core
XBIAS vdd 0 iref vdd rfp rfn dacref bias_mirror

.control
set num_threads=1
save v(lop) v(drva) v(drvb) v(xlo.mida) v(xlo.midb) v(xcore.srca) v(xcore.srcb) i(vbuf) i(vcore)
echo "lo_buffer_off: EN falls at 2.3 ns, transient over 28 LO periods"
tran 1p 30.9n

* six periods after EN falls, then twenty whole periods
let tstart = 0.1n + 8*lo_period
let tstop = tstart + 20*lo_period
meas tran drva_max max v(drva) from=$&tstart to=$&tstop
meas tran drvb_max max v(drvb) from=$&tstart to=$&tstop
meas tran mida_min min v(xlo.mida) from=$&tstart to=$&tstop
meas tran midb_min min v(xlo.midb) from=$&tstart to=$&tstop
meas tran srca_min min v(xcore.srca) from=$&tstart to=$&tstop
meas tran srcb_min min v(xcore.srcb) from=$&tstart to=$&tstop
meas tran ibuffer avg i(vbuf) from=$&tstart to=$&tstop
meas tran icore avg i(vcore) from=$&tstart to=$&tstop

* currents drawn from each supply, in nA
let buffer_off_na = -1e9*ibuffer
let core_off_na = -1e9*icore
echo "drva_max_v = $&drva_max"
echo "drvb_max_v = $&drvb_max"
echo "mida_min_v = $&mida_min"
echo "midb_min_v = $&midb_min"
echo "srca_min_v = $&srca_min"
echo "srcb_min_v = $&srcb_min"
echo "buffer_off_na = $&buffer_off_na"
echo "core_off_na = $&core_off_na"
.endc

.end
