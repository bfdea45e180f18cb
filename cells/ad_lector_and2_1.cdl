* ------------------------------------------------------------------------------
* ad_lector_and2_1.cdl    schematic of the LECTOR AND
* ------------------------------------------------------------------------------

.SUBCKT ad_lector_and2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B

* pull-up
MP0 PU A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP1 PU B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* leakage-control transistors, each gated by the other's inner node
MP2 XB PD PU VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
MN2 XB PU PD VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* pull-down
MN0 PD A S1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN1 S1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* output
MN3 X XB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP3 X XB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
.ENDS
