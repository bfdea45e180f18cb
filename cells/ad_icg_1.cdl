* ------------------------------------------------------------------------------
* ad_icg_1.cdl    schematic of the integrated clock gate
* ------------------------------------------------------------------------------

.SUBCKT ad_icg_1 GATE CLK GCLK VDD VSS
*.PININFO GATE:I CLK:I GCLK:O VDD:B VSS:B

* clock phases
MN0 CLKN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 CLKN CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 CLKP CLKN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP1 CLKP CLKN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* input stage, open while CLK is low
MN2 A1 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN3 X CLKN A1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP2 B1 GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP3 X CLKP B1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* feedback stage, closed while CLK is low
MN4 X CLKP A2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN5 A2 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP4 X CLKN B2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP5 B2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* latched enable
MN6 EN X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP6 EN X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* NAND of CLK and the latched enable, CLK next to VSS
MN7 A3 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN8 GCLKN EN A3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP7 GCLKN CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP8 GCLKN EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* output
MN9 GCLK GCLKN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 GCLK GCLKN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
