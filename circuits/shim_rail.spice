* shim-rail mixer macro

* Every block with the common-mode joint brought out as MID and CMG
.subckt shim_rail_core VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MID CMG
XLO VDD VSS LOP LON EN DRVA DRVB lo_buffer
XCORE VDD VSS RFP RFN DRVA DRVB IFP IFN gm_core
XLOAD VDD VSS IFP IFN MID CMG if_load
XBIAS VDD VSS IREF EN RFP RFN DACREF bias_mirror
XDAC VDD VSS IFP IFN DACREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac
.ends shim_rail_core

* The macro, with the common-mode loop closed
.subckt shim_rail VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XTOP VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MID MID shim_rail_core
.ends shim_rail
