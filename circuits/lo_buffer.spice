* LO buffer

.subckt lo_buffer VDD VSS LOP LON EN DRVA DRVB

* phase A chain, a NAND with EN and an inverter
* LOP sits next to MIDA and EN next to VSS, so the stack's inner node is already low
* when LOP rises and the judged edge (MIDA falling, DRVA rising) sees no charge sharing.
XN1A MIDA LOP STKA VSS sg13_lv_nmos w=5u l=0.13u ng=4 ; twice the old inverter's 2.5 um, so the stack pulls down as it did
XNEA STKA EN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=4 ; as XN1A, static gate, no pin load on the LO
XP1A MIDA LOP VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=2 ; sets MIDA's rise level with the stack's fall, which the EN devices' drains slowed
XPEA MIDA EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; holds MIDA high with EN low, small to keep MIDA light
XN2A DRVA MIDA VSS VSS sg13_lv_nmos w=3u l=0.13u ng=4 ; 35 ps edges into 25 fF of switch gate and wire
XP2A DRVA MIDA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 ; twice NMOS for equal edges at DRVA

* phase B chain
XN1B MIDB LON STKB VSS sg13_lv_nmos w=5u l=0.13u ng=4 ; as XN1A
XNEB STKB EN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=4 ; as XNEA
XP1B MIDB LON VDD VDD sg13_lv_pmos w=6.5u l=0.13u ng=2 ; as XP1A
XPEB MIDB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; as XPEA
XN2B DRVB MIDB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=4 ; as XN2A
XP2B DRVB MIDB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 ; as XP2A

* Keep the phases complementary at the middle nodes. Stage 1 is weaker than
* stage 2, so a small pair there pulls more skew out and leaves DRVA and DRVB unloaded.
* With EN low both middle nodes are forced high, so each pull-down has an EN footer and
* cannot fight the other phase's NAND.
XNKA MIDB MIDA KFA VSS sg13_lv_nmos w=0.6u l=0.13u ; with its footer as strong as a single 0.4 um device
XNFA KFA EN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; twice the keeper, so the stack keeps its strength
XPKA MIDB MIDA VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; mid-supply trip point with the footed pull-down
XNKB MIDA MIDB KFB VSS sg13_lv_nmos w=0.6u l=0.13u ; as XNKA
XNFB KFB EN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; as XNFA
XPKB MIDA MIDB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; as XPKA

.ends lo_buffer
