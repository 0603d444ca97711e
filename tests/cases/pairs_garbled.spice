* pair_cell with a capacitor whose value is not a number
.subckt pair_cell VDD VSS INP INN
Cw0 INP VSS 1.2e-15
Cw1 INN VSS 1,2f
.ends pair_cell
