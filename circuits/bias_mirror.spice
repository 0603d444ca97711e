* Transconductor bias

.subckt bias_mirror VDD VSS IREF RFP RFN DACREF

* replica of one finger of an on transconductor and its switch
XREP IREF IREF NREP VSS sg13_lv_nmos w=2u l=0.75u  ; one 2 um finger of twelve, 10 uA sets 120 uA per transconductor
XRSW NREP VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u  ; 50 uA/um, the real switch's density with both devices' current

* RF input bias
XRBP IREF RFP VSS rppd w=0.5u l=20u  ; 10 kOhm, far above the 50 Ohm source half at 920 MHz
XRBN IREF RFN VSS rppd w=0.5u l=20u  ; as XRBP
XCB IREF VSS cap_cmim w=20u l=20u  ; 0.6 pF holds VB against LO feedthrough from the gates

* DAC reference sink, eight replica stacks in series
* A series stack of equal devices behaves as one device of the summed length, so these carry
* exactly an eighth of the replica current. One long device came out 75 percent high.
XDR1 DACREF IREF NDR1 VSS sg13_lv_nmos w=2u l=0.75u  ; copy of XREP
XDR2 NDR1 IREF NDR2 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR3 NDR2 IREF NDR3 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR4 NDR3 IREF NDR4 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR5 NDR4 IREF NDR5 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR6 NDR5 IREF NDR6 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR7 NDR6 IREF NDR7 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR8 NDR7 IREF NDS1 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDS1 NDS1 VDD NDS2 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS2 NDS2 VDD NDS3 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS3 NDS3 VDD NDS4 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS4 NDS4 VDD NDS5 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS5 NDS5 VDD NDS6 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS6 NDS6 VDD NDS7 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS7 NDS7 VDD NDS8 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS8 NDS8 VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u    ; copy of XRSW

.ends bias_mirror
