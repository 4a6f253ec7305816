* ============================================================================
* meter_standin.spice : steady supply current and one known supply event
* ============================================================================
* R2 draws 12 uA at 1.2 V, as a latch at its metastable point does; B1
* draws 0.1 mA per volt on A from the supply; R1 passes A to X.
.SUBCKT meter_standin X A VDD VSS
R1 A X 5k
R2 VDD VSS 100k
B1 VDD VSS I = 1e-4 * V(A)
.ENDS
