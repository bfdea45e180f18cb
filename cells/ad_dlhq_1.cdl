* ------------------------------------------------------------------------------
* ad_dlhq_1.cdl    schematic of the positive latch
* ------------------------------------------------------------------------------

.SUBCKT ad_dlhq_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B

* clock phases
MN0 GN GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 GN GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 G GN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP1 G GN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* input stage, open while GATE is high
MN2 A1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN3 X G A1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP2 B1 D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP3 X GN B1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* feedback stage, closed while GATE is high
MN4 X GN A2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN5 A2 XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP4 X G B2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 B2 XB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* storage node inverter
MN6 XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP6 XB X VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* output
MN7 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
