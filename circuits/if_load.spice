* IF load with common-mode absorbers

.subckt if_load VDD VSS IFP IFN MID CMG

* load resistors
XRP IFP MID VSS rsil w=0.5u l=900u  ; about 12 kOhm, carries no DC, so its length trims the gain alone
XRN IFN MID VSS rsil w=0.5u l=900u  ; as XRP

* zero beside the MID pole and 2fLO filter
XCP IFP MID cap_cmim w=14u l=14u  ; 0.29 pF lifts the common-mode margin and keeps the IF pole above 20 MHz
XCN IFN MID cap_cmim w=14u l=14u  ; as XCP

* common-mode absorbers
* Nothing draws current from MID, so the outputs sit at the absorbers' gate voltage. Each output
* can then rise a full |V_T| before its absorber leaves saturation, even hot with wcs rsil.
XPP IFP CMG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8  ; 20 um2 for 6 mV offset sigma, wider cuts the swing at the fast corner, narrower at the slow
XPN IFN CMG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8  ; as XPP

.ends if_load
