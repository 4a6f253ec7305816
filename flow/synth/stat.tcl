# ============================================================================
# stat.tcl : area of a netlist of library cells
# ============================================================================
# Run as yosys -c stat.tcl, with
#   STUDY_LIB      Liberty of the cells
#   STUDY_NETLIST  netlist of fa1
#   STUDY_STAT     stat report, written

foreach name {STUDY_LIB STUDY_NETLIST STUDY_STAT} {
    if {![info exists ::env($name)]} {
        error "stat.tcl: $name is not set"
    }
}

yosys read_liberty -lib $::env(STUDY_LIB)
yosys read_verilog $::env(STUDY_NETLIST)
yosys hierarchy -check -top fa1
yosys tee -o $::env(STUDY_STAT) stat -liberty $::env(STUDY_LIB)
