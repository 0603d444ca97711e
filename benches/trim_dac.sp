Trim DAC into the real IF load

.include circuits/trim_dac.spice
.include circuits/gm_core.spice
.include circuits/if_load.spice
.include circuits/bias_mirror.spice

* supply and reference
VSUP vdd 0 {vdd}
IREF vdd iref 10u

* RF pins quiet, AC-coupled through 50 ohm
VRFP rfsp 0 0
VRFN rfsn 0 0
RSP rfsp rfcp 50
RSN rfsn rfcn 50
CCP rfcp rfp 10n
CCN rfcn rfn 10n

* core held in phase A, its bias and DACREF from the mirror, its drains on the real load
VDRVA drva 0 {vdd}
VDRVB drvb 0 0
XCORE vdd 0 rfp rfn drva drvb ifp ifn gm_core
XLOAD vdd 0 ifp ifn mid mid if_load
XBIAS vdd 0 iref vdd rfp rfn dacref bias_mirror
CLP ifp 0 0.3p
CLN ifn 0 0.3p

* Sense each DAC output in series. Their DC values can also move the DAC outputs away from
* the IF nets for the compliance reading, and their AC values drive the capacitance reading.
VSENSEP dacp ifp 0 ac 0
VSENSEN dacn ifn 0 ac 0

vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdac vdd 0 dacp dacn dacref trim5 trim4 trim3 trim2 trim1 trim0 trim_dac

.control
set num_threads=1

* Read the supply, the reference and the IF level
op
let supply = v(vdd)
let reference = v(dacref)
let output_level = v(ifp)
set vhigh = "$&supply"
echo "dac_ref_v = $&reference"
echo "dac_if_v = $&output_level"
destroy

* Sweep all 64 codes
setplot const
let ifp_ua = vector(64)
let ifn_ua = vector(64)
let diff_mv = vector(64)
let code = 0
while code < 64
  let bit0 = floor(code/1) - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32)
  let level0 = bit0*$vhigh
  let level1 = bit1*$vhigh
  let level2 = bit2*$vhigh
  let level3 = bit3*$vhigh
  let level4 = bit4*$vhigh
  let level5 = bit5*$vhigh
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  alter vtrim3 dc = level3
  alter vtrim4 dc = level4
  alter vtrim5 dc = level5
  op
  let const.ifp_ua[code] = i(vsensep)*1e6
  let const.ifn_ua[code] = i(vsensen)*1e6
  let const.diff_mv[code] = 1e3*(v(ifp)-v(ifn))
  destroy
  let current_p = ifp_ua[code]
  let current_n = ifn_ua[code]
  let magnitude = code - 32*bit5
  echo "code $&code sign $&bit5 magnitude $&magnitude ifp_ua $&current_p ifn_ua $&current_n"
  let code = code + 1
end

* Take the LSB from the end points of each sign
let lsb_pos = (ifp_ua[63] - ifp_ua[32])/31
let lsb_neg = (ifn_ua[31] - ifn_ua[0])/31
let lsb = (lsb_pos + lsb_neg)/2

* Find the worst DNL over both signs
let worst_dnl = 0
let step = 1
while step < 32
  let dnl_pos = (ifp_ua[32+step] - ifp_ua[31+step])/lsb_pos - 1
  let dnl_neg = (ifn_ua[step] - ifn_ua[step-1])/lsb_neg - 1
  if abs(dnl_pos) > worst_dnl
    let worst_dnl = abs(dnl_pos)
  end
  if abs(dnl_neg) > worst_dnl
    let worst_dnl = abs(dnl_neg)
  end
  let step = step + 1
end

* Keep the MSB step farther from one LSB
let msb_pos = (ifp_ua[48] - ifp_ua[47])/lsb_pos
let msb_neg = (ifn_ua[16] - ifn_ua[15])/lsb_neg
let msb_step = msb_pos
if abs(msb_neg - 1) > abs(msb_pos - 1)
  let msb_step = msb_neg
end

* Take the largest output current at magnitude zero
let idle = vector(4)
let idle[0] = abs(ifp_ua[0])
let idle[1] = abs(ifn_ua[0])
let idle[2] = abs(ifp_ua[32])
let idle[3] = abs(ifn_ua[32])
let zero_na = 1000*vecmax(idle)

* Output step per LSB in the held phase, from the end points of both signs
let lsb_mv = (diff_mv[63] - diff_mv[31])/62

echo "dac_lsb_ua = $&lsb"
echo "dac_lsb_mv = $&lsb_mv"
echo "dac_dnl_lsb = $&worst_dnl"
echo "dac_msb_step_lsb = $&msb_step"
echo "dac_zero_na = $&zero_na"

* Move each output to 0.3 V at full scale and compare with full scale at the IF level
let full_low_p = 0
let full_low_n = 0
alter vtrim0 dc = $vhigh
alter vtrim1 dc = $vhigh
alter vtrim2 dc = $vhigh
alter vtrim3 dc = $vhigh
alter vtrim4 dc = $vhigh
alter vtrim5 dc = $vhigh
op
let shift = 0.3 - v(ifp)
set shift = "$&shift"
destroy
alter vsensep dc = $shift
op
let const.full_low_p = i(vsensep)*1e6
destroy
alter vsensep dc = 0
alter vtrim5 dc = 0
op
let shift = 0.3 - v(ifn)
set shift = "$&shift"
destroy
alter vsensen dc = $shift
op
let const.full_low_n = i(vsensen)*1e6
destroy
alter vsensen dc = 0
let drift_p = abs(full_low_p - ifp_ua[63])/full_low_p
let drift_n = abs(full_low_n - ifn_ua[31])/full_low_n
let compliance = 100*drift_p
if drift_n > drift_p
  let compliance = 100*drift_n
end
echo "dac_compliance_pct = $&compliance"

* Read the capacitance that each output adds at full scale, 5 MHz. The load is some kOhm
* against MOhm at the DAC, so the sense source's AC volt falls across the DAC.
let cout_p = 0
let cout_n = 0
alter vtrim5 dc = $vhigh
alter vsensep ac = 1
ac lin 1 5meg 5meg
let const.cout_p = 1e15*abs(imag(i(vsensep)))/(2*pi*5e6)
destroy
alter vsensep ac = 0
alter vtrim5 dc = 0
alter vsensen ac = 1
ac lin 1 5meg 5meg
let const.cout_n = 1e15*abs(imag(i(vsensen)))/(2*pi*5e6)
destroy
let cout = real(cout_p)
if real(cout_n) > real(cout_p)
  let cout = real(cout_n)
end
echo "dac_cout_ff = $&cout"
.endc

.end
