# ============================================================================
# equiv.tcl : netlist of fa1 proved equal to its RTL
# ============================================================================
# Run as yosys -c equiv.tcl, with
#   STUDY_RTL      RTL of fa1, the gold design
#   STUDY_LIB      Liberty whose functions model the cells
#   STUDY_NETLIST  netlist of fa1, the gate design
#   STUDY_PROOF    sat report, written
# The miter's trigger output is high where gold and gate differ; sat proves
# it low for every input.

foreach name {STUDY_RTL STUDY_LIB STUDY_NETLIST STUDY_PROOF} {
    if {![info exists ::env($name)]} {
        error "equiv.tcl: $name is not set"
    }
}

# gold
yosys read_verilog $::env(STUDY_RTL)
yosys hierarchy -check -top fa1
yosys proc
yosys rename fa1 gold

# gate
# bedge's cells are proved against their Verilog models, never against
# functions read from Liberty, whose double-edge flops Yosys cannot model
if {[info exists ::env(STUDY_MODELS)]} {
    yosys read_verilog $::env(STUDY_MODELS)
} else {
    yosys read_liberty -ignore_miss_func $::env(STUDY_LIB)
}
yosys read_verilog $::env(STUDY_NETLIST)
yosys rename fa1 gate

# miter
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -check -top miter

# every cell modelled
yosys select -assert-none {miter/t:* miter/t:$* %d}

# proof
yosys tee -o $::env(STUDY_PROOF) sat -verify -prove trigger 0 -show-inputs -show-outputs miter
