* bench_detff_tg_sweep.sh : be_detff_tg_1 ports, for a stand-in
.subckt be_detff_tg_1 Q CLK D VDD VSS
X0 Q D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X1 Q D VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends
