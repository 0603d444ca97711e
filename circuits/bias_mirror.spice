* Transconductor bias

.subckt bias_mirror VDD VSS IREF EN RFP RFN DACREF

* enable
* EN low opens the IREF pin and pulls VB to VSS, which cuts off the DAC reference too.
* A transmission gate, because at the slow corner VB leaves an NMOS pass device alone
* about 0.1 V of overdrive.
XENN IREF EN VB VSS sg13_lv_nmos w=2u l=0.13u ; 10 uA with a few mV across it at tt
XENP IREF ENB VB VDD sg13_lv_pmos w=2u l=0.13u ; carries the pin at the slow corner
XPD VB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; empties VB and the RF couplings in well under 1 us
XINP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static level, small pin load
XINN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static level, small pin load

* replica of one finger of an on transconductor and its switch
XREP VB VB NREP VSS sg13_lv_nmos w=2u l=0.75u  ; one 2 um finger of twelve, 10 uA sets 120 uA per transconductor
XRSW NREP VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u  ; 50 uA/um, the real switch's density with both devices' current

* RF input bias
XRBP VB RFP VSS rppd w=0.5u l=20u  ; 10 kOhm, far above the 50 Ohm source half at 920 MHz
XRBN VB RFN VSS rppd w=0.5u l=20u  ; as XRBP
XCB VB VSS cap_cmim w=20u l=20u  ; 0.6 pF holds VB against LO feedthrough from the gates

* DAC reference sink, eight replica stacks in series
* A series stack of equal devices behaves as one device of the summed length, so these carry
* exactly an eighth of the replica current. One long device came out 75 percent high.
XDR1 DACREF VB NDR1 VSS sg13_lv_nmos w=2u l=0.75u  ; copy of XREP
XDR2 NDR1 VB NDR2 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR3 NDR2 VB NDR3 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR4 NDR3 VB NDR4 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR5 NDR4 VB NDR5 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR6 NDR5 VB NDR6 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR7 NDR6 VB NDR7 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDR8 NDR7 VB NDS1 VSS sg13_lv_nmos w=2u l=0.75u    ; copy of XREP
XDS1 NDS1 VDD NDS2 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS2 NDS2 VDD NDS3 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS3 NDS3 VDD NDS4 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS4 NDS4 VDD NDS5 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS5 NDS5 VDD NDS6 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS6 NDS6 VDD NDS7 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS7 NDS7 VDD NDS8 VSS sg13_lv_nmos w=0.2u l=0.13u   ; copy of XRSW
XDS8 NDS8 VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u    ; copy of XRSW

.ends bias_mirror
