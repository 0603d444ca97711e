* Load cell whose silent rsil has two distinct ends

.subckt if_load VDD VSS IFP IFN MID CMG
X15 IFN MID VSS rsil l=45u w=0.5u
X16 IFP MID VSS rsil l=45u w=0.5u
.ends if_load
