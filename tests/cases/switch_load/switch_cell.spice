* switch_cell, written by hand in the form that Magic extracts
.subckt switch_cell VDD VSS RFP DRVA DRVB IFN
X0 srca RFP IFN VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X1 VSS DRVA srca VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.75u
X3 srca DRVA VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
Cw0 srca VSS 2f
Cw1 srca srcb 1f
Cw2 DRVB srca 0.5f
Cw3 IFN srca 3f
Cw4 srca srca 9f
Cw5 IFN VSS 4f
.ends switch_cell
