# Sign-off timing at one corner

# Check the settings
foreach name {TIMING_ODB TIMING_LIB TIMING_SDC TIMING_RCX_RULES TIMING_REPORTS TIMING_EARLY_CELL_DERATE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set reports $::env(TIMING_REPORTS)

# Load one corner
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Extract this corner's parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $reports/extracted.spef
read_spef $reports/extracted.spef

# Derate net delays 5% each way, and cell delays 5% late and by this corner's early derate
set_timing_derate -early -cell_delay $::env(TIMING_EARLY_CELL_DERATE)
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# List loaded nets that the extraction missed
report_parasitic_annotation -report_unannotated > $reports/annotation.rpt
set annotation [open $reports/annotation.rpt]
set missed [open $reports/unannotated.rpt w]
foreach line [split [read $annotation] "\n"] {
    set pin [string trim $line]
    if {$pin eq "" || [string match "Found *" $pin]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
        puts $missed $pin
    }
}
close $annotation
close $missed

# Report
check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 > $reports/hold.rpt
