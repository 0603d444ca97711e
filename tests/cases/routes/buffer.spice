* leaf written by hand in the form that signoff extracts
.subckt buffer VDD VSS DRVA
C0 DRVA VSS 2f
.ends buffer
