# ============================================================================
# timing.tcl : worst input-to-output paths of fa1
# ============================================================================
# Run as sta -no_init -no_splash -exit timing.tcl, with
#   STUDY_LIB         Liberty of the cells
#   STUDY_NETLIST     netlist of fa1
#   STUDY_TRANSITION  input transition (ns)
#   STUDY_LOAD        output load (pF)
#   STUDY_REPORTS     folder of the reports, written
# No clock: the paths are unconstrained, and the worst is the latest arrival.

foreach name {STUDY_LIB STUDY_NETLIST STUDY_TRANSITION STUDY_LOAD STUDY_REPORTS} {
    if {![info exists ::env($name)]} {
        error "timing.tcl: $name is not set"
    }
}
set reports $::env(STUDY_REPORTS)

# design
read_liberty $::env(STUDY_LIB)
read_verilog $::env(STUDY_NETLIST)
link_design fa1
sta::redirect_file_begin $reports/units.rpt
report_units
sta::redirect_file_end

# boundary
set_input_transition $::env(STUDY_TRANSITION) [all_inputs]
set_load $::env(STUDY_LOAD) [all_outputs]

# worst paths
set fields {slew cap input_pins}
report_checks -unconstrained -path_delay max -fields $fields -digits 4 > $reports/worst.rpt
foreach out {s co} {
    report_checks -unconstrained -path_delay max -to [get_ports $out] \
        -fields $fields -digits 4 > $reports/to_$out.rpt
}
