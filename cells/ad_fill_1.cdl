* ------------------------------------------------------------------------------
* ad_fill_1.cdl    schematic of the one-site filler
* ------------------------------------------------------------------------------

.SUBCKT ad_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
