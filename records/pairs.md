# Extracted capacitance of the differential pairs

This record is written by `make pairs` at revision b30e9c3 with uncommitted changes, which ran

    signoff extract signoff/lo_buffer.toml lo_buffer
    signoff extract signoff/gm_core.toml gm_core
    signoff extract signoff/if_load.toml if_load
    signoff extract signoff/bias_mirror.toml bias_mirror
    signoff extract signoff/trim_dac.toml trim_dac

Each leaf is extracted alone, capacitance only, from the layout that `make layout` draws. A net's capacitance is the sum of every capacitor in the extracted netlist that has the net on one of its terminals, to ground and to other nets alike, each counted in full. Drawn capacitors (cap_cmim) and the devices' own capacitances are not counted. The mismatch is the difference of the two nets in percent of their mean, and a pair is met when it is at most 2 percent.

| Leaf | Pair | First net (fF) | Second net (fF) | Mismatch (%) | Result |
|---|---|---|---|---|---|
| lo_buffer | DRVA/DRVB | 3.632 | 3.632 | 0.00 | met |
| lo_buffer | LOP/LON | 2.486 | 2.479 | 0.29 | met |
| gm_core | DRVA/DRVB | 1.888 | 1.888 | 0.00 | met |
| gm_core | SRCA/SRCB | 20.779 | 20.779 | 0.00 | met |
| gm_core | RFP/RFN | 21.581 | 21.200 | 1.78 | met |
| gm_core | IFP/IFN | 23.984 | 24.051 | 0.28 | met |
| if_load | IFP/IFN | 18.424 | 18.336 | 0.48 | met |
| bias_mirror | RFP/RFN | 0.224 | 0.220 | 1.72 | met |
| trim_dac | IFP/IFN | 2.878 | 2.895 | 0.56 | met |

## Extractions

| Leaf | signoff extract reported |
|---|---|
| lo_buffer | wrote build/extracted/lo_buffer.spice |
| gm_core | wrote build/extracted/gm_core.spice |
| if_load | wrote build/extracted/if_load.spice |
| bias_mirror | wrote build/extracted/bias_mirror.spice |
| trim_dac | wrote build/extracted/trim_dac.spice |
