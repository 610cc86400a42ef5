# ------------------------------------------------------------------------------
# seq_timing.tcl           one-corner timing, antennas and power
# ------------------------------------------------------------------------------

foreach name {SEQUENCER_ODB SEQUENCER_LIB SEQUENCER_SDC SEQUENCER_RCX SEQUENCER_RC_SCALE
              SEQUENCER_CHECK SEQUENCER_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set check   $::env(SEQUENCER_CHECK)
set reports $::env(SEQUENCER_REPORTS)
set scale   $::env(SEQUENCER_RC_SCALE)

read_db      $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIB)

# ==============================================================================
# Parasitics
# ==============================================================================
# The flow's rules are nominal. The slow and fast corners scale them by 1.11
# and 0.89, the spread that sign-off takes for this kit's max and min RC.

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $reports/$check.spef

# ==============================================================================
# Constraints
# ==============================================================================
# The SPEF is read after the SDC, because a load set after it is timed wrongly
# until the parasitics are read again.

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $reports/$check.spef
report_parasitic_annotation -report_unannotated

# ==============================================================================
# Checks
# ==============================================================================

switch $check {
    setup {
        report_checks -path_delay max -group_path_count 3 -digits 4 \
            -format full_clock_expanded -fields {slew cap} > $reports/setup.rpt
        report_worst_slack -max -digits 4 >> $reports/setup.rpt
        check_antennas -report_file $reports/antennas.rpt
    }
    hold {
        report_checks -path_delay min -group_path_count 3 -digits 4 \
            -format full_clock_expanded -fields {slew cap} > $reports/hold.rpt
        report_worst_slack -min -digits 4 >> $reports/hold.rpt
    }
    power {
        # inputs switch in one clock period of ten; the clock follows its waveform
        set_power_activity -input -activity 0.1 -duty 0.5
        report_power -digits 6 > $reports/power.rpt
    }
    default {
        error "unknown check '$check'"
    }
}
