# ============================================================================
# composite.tcl : fa1 mapped to the kit's cells
# ============================================================================
# Run as yosys -c composite.tcl, with
#   STUDY_RTL      RTL of fa1
#   STUDY_LIB      kit Liberty, typical corner
#   STUDY_NETLIST  mapped netlist, written
#   STUDY_STAT     stat report, written

foreach name {STUDY_RTL STUDY_LIB STUDY_NETLIST STUDY_STAT} {
    if {![info exists ::env($name)]} {
        error "composite.tcl: $name is not set"
    }
}

# synthesis and mapping
yosys read_verilog $::env(STUDY_RTL)
yosys synth -top fa1
yosys abc -liberty $::env(STUDY_LIB)
yosys opt_clean

# no generic cell left
yosys select -assert-none {t:$*}

# area and netlist
yosys tee -o $::env(STUDY_STAT) stat -liberty $::env(STUDY_LIB)
yosys write_verilog -noattr $::env(STUDY_NETLIST)
