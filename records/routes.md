# Routes of the drawn macro

This record is written by `make routes` at revision f1eed41, which ran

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
| DRVA | lo_buffer.DRVA, gm_core.DRVA | 2.4 | 7.88 | 5.52 | 2.36 |
| DRVB | lo_buffer.DRVB, gm_core.DRVB | 2.1 | 7.61 | 5.52 | 2.09 |
| IFP | gm_core.IFP, if_load.IFP, trim_dac.IFP | 17.5 | 62.78 | 45.29 | 17.49 |
| IFN | gm_core.IFN, if_load.IFN, trim_dac.IFN | 18.7 | 63.97 | 45.28 | 18.69 |
| RFP | gm_core.RFP, bias_mirror.RFP | 6.2 | 27.96 | 21.81 | 6.16 |
| RFN | gm_core.RFN, bias_mirror.RFN | 6.1 | 27.54 | 21.42 | 6.12 |
| DACREF | bias_mirror.DACREF, trim_dac.DACREF | 6.1 | 97.25 | 91.13 | 6.12 |
| MID | if_load.MID, if_load.CMG | none | 31.13 | 29.62 | 1.52 |
| LOP | lo_buffer.LOP | none | 3.90 | 2.49 | 1.41 |
| LON | lo_buffer.LON | none | 3.95 | 2.48 | 1.47 |
| EN | lo_buffer.EN, bias_mirror.EN | none | 19.15 | 9.37 | 9.78 |
| IREF | bias_mirror.IREF | none | 3.72 | 3.15 | 0.57 |

## Switched nets

Wire capacitance that the LO charges once per period, from the macro's extraction, and its power at 1.20 V and 915 MHz. The devices' own capacitance is in their models and not counted here.

| Net | Wire (fF) | Power (uW) |
|---|---|---|
| SRCA | 21.11 | 27.8 |
| SRCB | 20.81 | 27.4 |
| DRVA | 7.88 | 10.4 |
| DRVB | 7.61 | 10.0 |

## Conversion

The leaf-level figures come from the conv bench of signoff/shim_rail.toml, with each leaf extracted alone and the estimated routes. The macro's come from benches/macro_conv.sp on the whole macro's extraction.

| Corner | Gain, leaves (dB) | Gain, macro (dB) | IF phase, leaves (deg) | IF phase, macro (deg) | Power, leaves (mW) | Power, macro (mW) | IF common mode, leaves (V) | IF common mode, macro (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 15.86 | 15.85 | 27.5 | 27.4 | 0.636 | 0.638 | 0.660 | 0.660 |
| slow | 14.56 | 14.56 | 47.0 | 47.1 | 0.505 | 0.506 | 0.491 | 0.491 |
| fast | 16.66 | 16.65 | 16.6 | 16.4 | 0.776 | 0.777 | 0.844 | 0.844 |

## Extractions

| Cell | signoff extract reported |
|---|---|
| shim_rail | wrote build/extracted/shim_rail.spice |
| lo_buffer | wrote build/extracted/lo_buffer.spice |
| gm_core | wrote build/extracted/gm_core.spice |
| if_load | wrote build/extracted/if_load.spice |
| bias_mirror | wrote build/extracted/bias_mirror.spice |
| trim_dac | wrote build/extracted/trim_dac.spice |
