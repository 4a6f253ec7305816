* Deliberate test netlist: MN3 and MN4 gates exchanged, so X is not A^B^C
.SUBCKT be_xor3_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MPA  AN A  VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNA  AN A  VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPA2 AP AN VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNA2 AP AN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPB  BN B  VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNB  BN B  VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1  P  B  AN  VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1  P  BN AN  VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2  P  BN AP  VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2  P  B  AP  VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPP  PN P  VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNP  PN P  VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPP2 PP PN VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNP2 PP PN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPC  CN C  VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNC  CN C  VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3  Q  CN PP  VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3  Q  CN PP  VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN4  Q  C  PN  VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4  Q  C  PN  VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPO  X  Q  VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO  X  Q  VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
