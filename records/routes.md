# Routes of the drawn macro

This record is written by `make routes` at revision d81dfcc with uncommitted changes, which ran

    signoff extract of the macro and each leaf
    signoff sim signoff/shim_rail.toml conv --corner tt,slow,fast -j 3 --out build/routes/leaves
    signoff sim signoff/shim_rail_macro.toml conv --corner tt,slow,fast -j 3 --out build/routes/macro

signoff reported:

- Not a sign-off. Configured netlists; runs in build/routes/leaves/spec
- Not a sign-off. Extracted netlists; runs in build/routes/macro/spec

## Routes

The macro and each leaf are extracted alone, capacitance only. A net's capacitance is the sum of every capacitor in the extracted netlist with the net on one terminal, to ground and to other nets alike, each counted in full. The route's own share is the macro's net less the leaf ports that it joins. The estimate is the capacitor that circuits/shim_rail_routes.spice puts on that net for the leaf-level benches.

| Net | Leaf ports | Estimate (fF) | Macro net (fF) | Leaf ports (fF) | Route (fF) |
|---|---|---|---|---|---|
| DRVA | lo_buffer.DRVA, gm_core.DRVA | 8.0 | 9.05 | 5.53 | 3.52 |
| DRVB | lo_buffer.DRVB, gm_core.DRVB | 8.0 | 8.51 | 5.53 | 2.98 |
| IFP | gm_core.IFP, if_load.IFP, trim_dac.IFP | 10.0 | 77.51 | 60.06 | 17.45 |
| IFN | gm_core.IFN, if_load.IFN, trim_dac.IFN | 10.0 | 78.96 | 60.23 | 18.73 |
| RFP | gm_core.RFP, bias_mirror.RFP | 3.0 | 27.16 | 21.90 | 5.26 |
| RFN | gm_core.RFN, bias_mirror.RFN | 3.0 | 26.93 | 21.67 | 5.26 |
| DACREF | bias_mirror.DACREF, trim_dac.DACREF | 4.0 | 97.21 | 91.13 | 6.08 |
| MID | if_load.MID, if_load.CMG | none | 31.13 | 29.62 | 1.52 |
| LOP | lo_buffer.LOP | none | 4.03 | 2.49 | 1.54 |
| LON | lo_buffer.LON | none | 3.95 | 2.48 | 1.47 |
| EN | lo_buffer.EN, bias_mirror.EN | none | 19.40 | 9.37 | 10.03 |
| IREF | bias_mirror.IREF | none | 3.72 | 3.15 | 0.57 |

## Switched nets

Wire capacitance that the LO charges once per period, from the macro's extraction, and its power at 1.20 V and 915 MHz. The devices' own capacitance is in their models and not counted here.

| Net | Wire (fF) | Power (uW) |
|---|---|---|
| SRCA | 37.28 | 49.1 |
| SRCB | 36.93 | 48.7 |
| DRVA | 9.05 | 11.9 |
| DRVB | 8.51 | 11.2 |

## Conversion

The leaf-level figures come from the conv bench of signoff/shim_rail.toml, with each leaf extracted alone and the estimated routes. The macro's come from benches/macro_conv.sp on the whole macro's extraction.

| Corner | Gain, leaves (dB) | Gain, macro (dB) | IF phase, leaves (deg) | IF phase, macro (deg) | Power, leaves (mW) | Power, macro (mW) | IF common mode, leaves (V) | IF common mode, macro (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 15.86 | 15.85 | 33.3 | 31.8 | 0.708 | 0.698 | 0.664 | 0.664 |
| slow | 14.50 | 14.51 | 54.9 | 53.0 | 0.556 | 0.549 | 0.497 | 0.496 |
| fast | 16.68 | 16.67 | 21.2 | 20.0 | 0.865 | 0.852 | 0.848 | 0.848 |

## Extractions

| Cell | signoff extract reported |
|---|---|
| shim_rail | wrote build/extracted/shim_rail.spice |
| lo_buffer | wrote build/extracted/lo_buffer.spice |
| gm_core | wrote build/extracted/gm_core.spice |
| if_load | wrote build/extracted/if_load.spice |
| bias_mirror | wrote build/extracted/bias_mirror.spice |
| trim_dac | wrote build/extracted/trim_dac.spice |
