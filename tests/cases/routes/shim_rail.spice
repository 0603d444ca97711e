* macro written by hand in the form that signoff extracts
.subckt shim_rail VDD VSS IFP
C0 xtop_drva VSS 12f
C1 xtop_drva IFP 1f
C2 IFP VSS 30f
C3 xtop_xcore_srca VSS 20f
.ends shim_rail
