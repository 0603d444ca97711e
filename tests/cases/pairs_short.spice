* pair_cell with a capacitor that lost its value
.subckt pair_cell VDD VSS INP INN
Cw0 INP VSS 1.2e-15
Cw1 INN VSS
.ends pair_cell
