* Stand-in core whose only noise comes from one kit resistor in each cell of the noise list

.subckt bias_stand RFP VSS
XRB RFP VSS VSS rppd w=0.5u l=20u
.ends bias_stand

.subckt load_stand IFN VSS
XRL IFN VSS VSS rsil w=0.5u l=100u
.ends load_stand

.subckt shim_rail_core VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MID CMG

* IF path with a gain of 10 into IFP, and IFN held only by the rsil
EIF NIF 0 RFP RFN 10
RIF NIF IFP 1k noisy=0
XLOAD IFN VSS load_stand

* RF pins, with the rppd beside a noiseless 1 kOhm on RFP
XBIAS RFP VSS bias_stand
RBP RFP 0 1k noisy=0
RBN RFN 0 1k noisy=0
RMID MID 0 1k noisy=0
RCMG CMG 0 1k noisy=0
.ends shim_rail_core

.subckt shim_rail VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XTOP VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MID MID shim_rail_core
.ends shim_rail
