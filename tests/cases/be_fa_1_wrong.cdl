* Deliberate test netlist: MNC3 and MNC5 gates exchanged, so CO floats in vector 101

.SUBCKT be_fa_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
MNC1 cx A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC1 cxp A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNC2 COn B cx VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC2 COn B cxp VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNC3 COn B cy VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC3 COn CI cyp VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNC4 cy A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC4 cyp A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNC5 cy CI VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPC5 cyp B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNS1 Sn A sp VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPS1 Sn A spp VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNS2 sp CI sq VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPS2 spp CI sqp VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNS3 sq B VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPS3 sqp B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNS4 sz B VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPS4 szp B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNS5 sz A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPS5 szp A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNS6 sz CI VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPS6 szp CI VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MNS7 Sn COn sz VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPS7 Sn COn szp VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MPO1 CO COn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO1 CO COn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO2 S Sn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNO2 S Sn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
