* pair_cell cut off before its end
.subckt pair_cell VDD VSS INP INN
Cw0 INP VSS 1.2e-15
Cw1 INN VSS 1.2e-15
