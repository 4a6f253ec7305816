* Deliberate test netlist: latch 2's input transmission gate MNT2/MPT2 takes
* latch 1's clock phases, so latch 2 opens while CLK is low against its own
* keeper, and Q stays high after every falling edge

.SUBCKT be_detff_tg_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MPK1 CKN CLK VDD VDD sg13_lv_pmos m=1 w=1.28u l=130.00n ng=2
MNK1 CKN CLK VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=2
MPK2 CKP CKN VDD VDD sg13_lv_pmos m=1 w=1.28u l=130.00n ng=2
MNK2 CKP CKN VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=2
MPD1 DN1 D VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MND1 DN1 D VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPD2 DN2 D VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MND2 DN2 D VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNT1 M1 CKN DN1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPT1 M1 CKP DN1 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNF1 M1 CKP F1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPF1 M1 CKN F1 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPL1 M1B M1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNL1 M1B M1 VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPR1 F1 M1B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNR1 F1 M1B VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNT2 M2 CKN DN2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPT2 M2 CKP DN2 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNF2 M2 CKN F2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPF2 M2 CKP F2 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPL2 M2B M2 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNL2 M2B M2 VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPR2 F2 M2B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNR2 F2 M2B VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNM1 Y CKP F1 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPM1 Y CKN F1 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNM2 Y CKN F2 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPM2 Y CKP F2 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPO Q Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO Q Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
