* pair_cell, written by hand in the form that Magic extracts
.subckt other_cell INP INN
Cw0 INP INN 1e-12
.ends other_cell
.subckt pair_cell VDD VSS INP INN mid
X0 INP mid cap_cmim l=14u w=14u
R0 INN mid 1k
Cw0 INP VSS 10e-15
Cw1 INN VSS 9.0f
Cw2 INP INN 2.0e-15
Cw3 inp MID 0.5fF
Cw4 INN 0
+ 1e-15
Cw5 MID mid 7f
.ends pair_cell
