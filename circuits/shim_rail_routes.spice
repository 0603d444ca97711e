* shim-rail routes between the leaves

* Leaf-level benches extract each leaf alone, so these stand for the wires that join the
* leaves in the drawn macro, whose own extraction carries them instead. Each value is the
* macro's extracted net less its leaves' own, from make routes (records/routes.md).
.subckt shim_rail_routes VSS DRVA DRVB IFP IFN RFP RFN DACREF
CWDA DRVA VSS 2.4f  ; lo_buffer output to the gm_core switch gates, over gm_core
CWDB DRVB VSS 2.1f  ; as CWDA, with less of the EN line beside it
CWIP IFP VSS 17.5f  ; gm_core down to trim_dac and up over lo_buffer to if_load and the IFP pin
CWIN IFN VSS 18.7f  ; as CWIP, beside if_load's capacitor plates for longer
CWRP RFP VSS 6.2f  ; RFP pin to the gm_core gate lines and the rppd bias resistor
CWRN RFN VSS 6.1f  ; as CWRP
CWREF DACREF VSS 6.1f  ; bias_mirror round the left channel to the trim_dac reference
.ends shim_rail_routes
