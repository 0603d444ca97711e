* shim-rail routes between the leaves

* Leaf-level benches extract each leaf alone, so these stand for the wires that join the
* leaves in the drawn macro, whose own extraction carries them instead.
.subckt shim_rail_routes VSS DRVA DRVB IFP IFN RFP RFN DACREF
CWDA DRVA VSS 8f  ; lo_buffer output to the gm_core switch gates
CWDB DRVB VSS 8f  ; as CWDA
CWIP IFP VSS 10f  ; gm_core and if_load to trim_dac and the IFP pin
CWIN IFN VSS 10f  ; as CWIP
CWRP RFP VSS 3f  ; RFP pin to the rppd bias resistor in bias_mirror
CWRN RFN VSS 3f  ; as CWRP
CWREF DACREF VSS 4f  ; bias_mirror to the trim_dac reference
.ends shim_rail_routes
