* Trim DAC

.subckt trim_dac VDD VSS IFP IFN DACREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* Mirror DACREF, three units
XREF1 DACREF DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit: 1.47 um2 holds the MSB carry 4.5 sigma above the 0.5 LSB limit, W/L 0.12 keeps the overdrive
XREF2 DACREF DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XREF3 DACREF DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit

* Decouple DACREF
* DACREF is held to VDD at 5 MHz, so that the drain-gate overlap of the on units is not
* multiplied by the 31:3 mirror ratio onto IFP and IFN. DACREF then takes about 2 us to
* settle from power-up.
XDECAP VDD DACREF VDD VDD sg13_lv_pmos w=20u l=10u ng=2 ; 2.3 pF and the unit gates put the DACREF pole near 0.5 MHz

* Source bit 0, one unit
XBIT0_1 TAP0 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit

* Source bit 1, two units
XBIT1_1 TAP1 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT1_2 TAP1 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit

* Source bit 2, four units
XBIT2_1 TAP2 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT2_2 TAP2 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT2_3 TAP2 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT2_4 TAP2 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit

* Source bit 3, eight units
XBIT3_1 TAP3 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT3_2 TAP3 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT3_3 TAP3 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT3_4 TAP3 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT3_5 TAP3 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT3_6 TAP3 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT3_7 TAP3 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT3_8 TAP3 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit

* Source bit 4, sixteen units
XBIT4_1 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_2 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_3 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_4 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_5 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_6 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_7 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_8 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_9 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_10 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_11 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_12 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_13 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_14 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_15 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit
XBIT4_16 TAP4 DACREF VDD VDD sg13_lv_pmos w=0.42u l=3.5u ; unit

* Switch each weight onto SUM
XSW0 TAP0 OFF0 SUM VDD sg13_lv_pmos w=0.15u l=0.2u ; minimum width, L=0.2u cuts the off leakage
XSW1 TAP1 OFF1 SUM VDD sg13_lv_pmos w=0.15u l=0.2u ; minimum width, L=0.2u cuts the off leakage
XSW2 TAP2 OFF2 SUM VDD sg13_lv_pmos w=0.15u l=0.2u ; minimum width, L=0.2u cuts the off leakage
XSW3 TAP3 OFF3 SUM VDD sg13_lv_pmos w=0.3u l=0.2u ; width doubles with the current, L=0.2u cuts the off leakage
XSW4 TAP4 OFF4 SUM VDD sg13_lv_pmos w=0.6u l=0.2u ; width doubles with the current, L=0.2u cuts the off leakage

* Invert the magnitude bits
XINV0P OFF0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static level, small pin load
XINV0N OFF0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static level, small pin load
XINV1P OFF1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static level, small pin load
XINV1N OFF1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static level, small pin load
XINV2P OFF2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static level, small pin load
XINV2N OFF2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static level, small pin load
XINV3P OFF3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static level, small pin load
XINV3N OFF3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static level, small pin load
XINV4P OFF4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static level, small pin load
XINV4N OFF4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static level, small pin load

* Steer the sum by TRIM5
XSTEERP IFP OFFP SUM VDD sg13_lv_pmos w=1.5u l=0.13u ; 0.1 V at 13 uA when slow, about 2 fF on IFP
XSTEERN IFN OFFN SUM VDD sg13_lv_pmos w=1.5u l=0.13u ; matches XSTEERP
XSIGN1P OFFP TRIM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static level, small pin load
XSIGN1N OFFP TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static level, small pin load
XSIGN2P OFFN OFFP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static level
XSIGN2N OFFN OFFP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static level

.ends trim_dac
