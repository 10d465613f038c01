# Slack, antennas and CDL of the routed sequencer
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach liberty $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $liberty
    }
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# Worst slack of each path group
set report $reports/sequencer_slack.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "$check $corner"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}

# Antennas
check_antennas -report_file $reports/sequencer_antennas.rpt

# Cells without a signal pin (taps, fill and decaps) carry no logic, so they stay out of the netlist
foreach instance [[ord::get_db_block] getInsts] {
    set signal 0
    foreach terminal [[$instance getMaster] getMTerms] {
        if {[$terminal getSigType] ni {POWER GROUND}} { set signal 1 }
    }
    if {!$signal} { odb::dbInst_destroy $instance }
}
write_cdl -masters $::env(SEQUENCER_CDL) $results/sequencer.cdl
