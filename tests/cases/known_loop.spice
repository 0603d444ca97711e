* Stand-in core with a known loop

.subckt shim_rail_core VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MID CMG

* loop path from CMG back to MID, T = loop_gain gm (RMID || CMID + CGATE) / (1 + s R1 C1)
* MID and CMG rest at mid_dc, which the loop holds whatever its gain
EAMP N1 0 CMG NMREF {-loop_gain}
VMREF NMREF 0 {mid_dc}
R1 N1 N2 1k noisy=0
C1 N2 0 1.5915p
GOUT 0 MID N2 0 1m
RMID MID NMREF 20k noisy=0
CMID MID 0 0.6p
CGATE CMG 0 0.4p

* IF path, with the 1 kOhm output resistor as the only noise source
* IFP rests at if_dc and IFN at if_dc + if_split
EIF NIF NIFREF RFP RFN 10
VIFREF NIFREF 0 {if_dc}
VIFREFN NIFREFN 0 {if_dc+if_split}
RIF NIF IFP 1k
CIF IFP 0 0.2p
RIFN IFN NIFREFN 1g noisy=0

* DC paths for the pins
RBP RFP 0 1k noisy=0
RBN RFN 0 1k noisy=0
.ends shim_rail_core

.subckt shim_rail VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XTOP VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MID MID shim_rail_core
.ends shim_rail
