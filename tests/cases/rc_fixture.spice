* ============================================================================
* rc_fixture.spice : resistor into the load, a delay in closed form
* ============================================================================
* R1 and the load form one time constant; R2 draws a known static power.
.SUBCKT rc_fixture X A VDD VSS
R1 A X 5k
R2 VDD VSS 1Meg
.ENDS
