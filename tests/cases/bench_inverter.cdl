* ============================================================================
* bench_inverter.cdl : one inverter, the cell of the bench runner tests
* ============================================================================

.SUBCKT bench_inverter Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS bench_inverter
