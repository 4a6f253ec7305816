* Stand-in for the CDL of be_detff_1: its ports and one device.

.SUBCKT be_detff_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MNO Q CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
