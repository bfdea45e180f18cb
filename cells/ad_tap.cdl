* ------------------------------------------------------------------------------
* ad_tap.cdl    schematic of the well and substrate tie
* ------------------------------------------------------------------------------

* The ties are wires to the kit's LVS, so the cell holds no device.
.SUBCKT ad_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
