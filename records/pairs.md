# Extracted capacitance of the differential pairs

This record is written by `make pairs` at revision 1298a90, which ran

    signoff extract signoff/lo_buffer.toml lo_buffer
    signoff extract signoff/gm_core.toml gm_core
    signoff extract signoff/if_load.toml if_load
    signoff extract signoff/bias_mirror.toml bias_mirror
    signoff extract signoff/trim_dac.toml trim_dac

Each leaf is extracted alone, capacitance only, from the layout that `make layout` draws. A net's capacitance is the sum of every capacitor in the extracted netlist that has the net on one of its terminals, to ground and to other nets alike, each counted in full. Drawn capacitors (cap_cmim) and the devices' own capacitances are not counted. The mismatch is the difference of the two nets in percent of their mean, and a pair is met when it is at most 2 percent.

| Leaf | Pair | First net (fF) | Second net (fF) | Mismatch (%) | Result |
|---|---|---|---|---|---|
| lo_buffer | DRVA/DRVB | no value | no value | no value | not measured |
| lo_buffer | LOP/LON | no value | no value | no value | not measured |
| gm_core | DRVA/DRVB | 1.895 | 1.895 | 0.00 | met |
| gm_core | SRCA/SRCB | 37.019 | 36.994 | 0.07 | met |
| gm_core | RFP/RFN | 21.680 | 21.451 | 1.06 | met |
| gm_core | IFP/IFN | 38.844 | 39.002 | 0.41 | met |
| if_load | IFP/IFN | 18.424 | 18.336 | 0.48 | met |
| bias_mirror | RFP/RFN | no value | no value | no value | not measured |
| trim_dac | IFP/IFN | 0.576 | 0.565 | 1.96 | met |

## Extractions

| Leaf | signoff extract reported |
|---|---|
| lo_buffer | FAIL lo_buffer: the layout does not match the schematic: the port EN has no label on a drawn shape of the top cell |
| gm_core | wrote build/extracted/gm_core.spice |
| if_load | wrote build/extracted/if_load.spice |
| bias_mirror | FAIL bias_mirror: the layout does not match the schematic: the port EN has no label on a drawn shape of the top cell |
| trim_dac | wrote build/extracted/trim_dac.spice |

## Pairs missed or not measured

- lo_buffer DRVA/DRVB: not measured, signoff extract exited with 1 and reported "FAIL lo_buffer: the layout does not match the schematic: the port EN has no label on a drawn shape of the top cell"
- lo_buffer LOP/LON: not measured, signoff extract exited with 1 and reported "FAIL lo_buffer: the layout does not match the schematic: the port EN has no label on a drawn shape of the top cell"
- bias_mirror RFP/RFN: not measured, signoff extract exited with 1 and reported "FAIL bias_mirror: the layout does not match the schematic: the port EN has no label on a drawn shape of the top cell"
