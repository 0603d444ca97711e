* leaf written by hand in the form that signoff extracts
.subckt core VDD VSS DRVA IFP
C0 DRVA VSS 1f
C1 IFP VSS 12f
.ends core
