* be_fa_1 stand-in for the second method's tests: ports only
.subckt be_fa_1 CO S A B CI VDD VSS
.ends
