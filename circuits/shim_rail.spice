* shim-rail mixer macro

* Every block with the common-mode joint brought out as MID and CMG
.subckt shim_rail_core VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MID CMG
XLO VDD VSS LOP LON EN DRVA DRVB lo_buffer
XCORE VDD VSS RFP RFN DRVA DRVB IFP IFN gm_core
XLOAD VDD VSS IFP IFN MID CMG if_load
XBIAS VDD VSS IREF EN RFP RFN DACREF bias_mirror
XDAC VDD VSS IFP IFN DACREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac

* Routes between blocks, estimated
* The wiring inside every leaf comes from its extraction. These stand for the routes that
* join the blocks, none of which is drawn yet.
CWDA DRVA VSS 8f  ; lo_buffer output to the gm_core switch gates
CWDB DRVB VSS 8f  ; as CWDA
CWIP IFP VSS 10f  ; gm_core and if_load to trim_dac and the IFP pin
CWIN IFN VSS 10f  ; as CWIP
CWRP RFP VSS 3f  ; RFP pin to the rppd bias resistor in bias_mirror
CWRN RFN VSS 3f  ; as CWRP
CWREF DACREF VSS 4f  ; bias_mirror to the trim_dac reference
.ends shim_rail_core

* The macro, with the common-mode loop closed
.subckt shim_rail VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XTOP VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MID MID shim_rail_core
.ends shim_rail
