* be_detff_tg_1 stand-in for the second method's tests: ports only
.subckt be_detff_tg_1 Q CLK D VDD VSS
.ends
