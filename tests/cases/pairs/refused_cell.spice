* refused_cell, left from an older extraction
.subckt refused_cell VDD VSS INP INN
Cw0 INP VSS 1f
Cw1 INN VSS 1f
.ends refused_cell
