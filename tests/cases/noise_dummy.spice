* Load cell with one shorted rsil dummy, as extraction writes it

.subckt if_load VDD VSS IFP IFN MID CMG
X15 VSS VSS VSS rsil l=45u w=0.5u
X16 IFP MID VSS rsil l=45u w=0.5u
.ends if_load
