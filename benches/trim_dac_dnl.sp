shim-rail trim_dac DNL over the 32 magnitude codes

.csparam supply={vdd}

* supply and the reference that bias_mirror sinks, IREF/8
VSUP vdd 0 {vdd}
IDACREF dacref 0 1.25u

* outputs held at the IF common mode of the corner
VIFP ifp 0 {vcm}
VIFN ifn 0 {vcm}

* sign high steers the sum into IFP
VTRIM5 trim5 0 {vdd}
VTRIM4 trim4 0 0
VTRIM3 trim3 0 0
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 0

XDUT vdd 0 ifp ifn dacref trim5 trim4 trim3 trim2 trim1 trim0 trim_dac

.control
set num_threads=1

* step through the magnitude codes
setplot const
let ifp_na = vector(32)
let ifn_na = vector(32)
let code = 0
while code < 32
  let level0 = supply*(floor(code/1) - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level4 = supply*floor(code/16)
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  alter vtrim3 dc = level3
  alter vtrim4 dc = level4
  op
  let const.ifp_na[code] = 1e9*i(vifp)
  let const.ifn_na[code] = 1e9*i(vifn)
  destroy
  let current = ifp_na[code]
  let leak = ifn_na[code]
  echo "code $&code ifp_na $&current ifn_na $&leak"
  let code = code + 1
end

* LSB from the full-scale span
let lsb_na = (ifp_na[31] - ifp_na[0])/31

* worst DNL and INL against the end-point line
let worst_dnl = 0
let worst_inl = 0
let step = 1
while step < 32
  let dnl = (ifp_na[step] - ifp_na[step-1])/lsb_na - 1
  let inl = (ifp_na[step] - ifp_na[0])/lsb_na - step
  if abs(dnl) > worst_dnl
    let worst_dnl = abs(dnl)
  end
  if abs(inl) > worst_inl
    let worst_inl = abs(inl)
  end
  let step = step + 1
end

* MSB carry, code 15 to 16
let carry_step = (ifp_na[16] - ifp_na[15])/lsb_na

echo "dac_lsb_na = $&lsb_na"
echo "dac_inl_lsb = $&worst_inl"
echo "dac_dnl_lsb = $&worst_dnl"
echo "carry_step_lsb = $&carry_step"
.endc

.end
