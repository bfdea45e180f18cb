* ------------------------------------------------------------------------------
* ad_dff_1.cdl    schematic of the rising-edge flip-flop
* ------------------------------------------------------------------------------

.SUBCKT ad_dff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* data input
MN0 DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 DN D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* clock phases
MN1 CLKN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP1 CLKN CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN2 CLKP CLKN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP2 CLKP CLKN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* master input stage, open while CLK is low
MN3 A1 DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN4 M CLKN A1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP3 B1 DN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 M CLKP B1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* master feedback stage, closed while CLK is low
MN5 M CLKP A2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN6 A2 MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP5 M CLKN B2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP6 B2 MB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* master storage node inverter
MN7 MB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP7 MB M VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* slave input stage, open while CLK is high
MN8 A3 M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN9 S CLKP A3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP8 B3 M VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP9 S CLKN B3 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* slave feedback stage, closed while CLK is high
MN10 S CLKN A4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN11 A4 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP10 S CLKP B4 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP11 B4 SB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* slave storage node inverter
MN12 SB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP12 SB S VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* output
MN13 Q S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP13 Q S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
