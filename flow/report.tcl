# ----------------------------------------------------------------------------
# report.tcl  --  final timing, checks and power of sar_ctrl
# ----------------------------------------------------------------------------
# One Liberty corner per session, named by REPORT_CORNER. The figures are
# printed as "figure NAME VALUE" lines for run.py to collect.

proc figure {name value} {
    puts "figure $name $value"
}

proc ns {seconds} {
    return [format %.4f [expr {$seconds * 1e9}]]
}

# A latch that borrows is reported with zero slack. Its real margin is the
# borrow left before the closing edge, so that is taken from the report.
proc latch_margin {pin} {
    sta::with_output_to_variable text \
        "report_checks -path_delay max -to [list $pin] -digits 4"
    if {![regexp {max time borrow\s+(-?[0-9.]+)} $text -> limit]
        || ![regexp {actual time borrow\s+(-?[0-9.]+)} $text -> borrow]} {
        error "no time borrowing report for [get_full_name $pin]"
    }
    return [format %.4f [expr {$limit - $borrow}]]
}

# The path ends die with the next search, so the latch reports wait until
# every slack has been read.
proc worst_slack {side} {
    set ends [find_timing_paths -path_delay $side -group_path_count 100000 -endpoint_path_count 1]
    if {[llength $ends] == 0} {
        error "no constrained $side paths"
    }
    set slacks {}
    set latches {}
    foreach end $ends {
        set slack [ns [$end slack]]
        if {$side eq "max" && [$end is_latch_check] && $slack == 0.0} {
            lappend latches [$end pin]
        } else {
            lappend slacks $slack
        }
    }
    foreach pin $latches {
        set margin [latch_margin $pin]
        puts "latch [get_full_name $pin]: borrow margin $margin ns"
        lappend slacks $margin
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# ---------------------------------------------------------------- design
set corner $::env(REPORT_CORNER)

read_liberty $::env(REPORT_LIB)
read_db      $::env(REPORT_ODB)
read_sdc     $::env(REPORT_SDC)
read_spef    $::env(REPORT_SPEF)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- power
# Fast mode at 2 MS/s. A conversion toggles the 50 registers about 75 times
# in its 16 clocks, so every data net is given 0.1 transitions a clock. The
# density is set from the period, because -activity divides by the shortest
# clock period, which is zero for the combinational comp_clk.
if {$corner eq "typ"} {
    set period [get_property [get_clocks clk] period]
    set_power_activity -global -density [expr {0.1 / $period}] -duty 0.5

    sta::with_output_to_variable text { report_power -digits 6 }
    puts $text
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
        error "no total in the power report"
    }
    figure logic_power_uw [format %.3f [expr {$total * 1e6}]]
    exit
}

# ---------------------------------------------------------------- timing
set_timing_derate -early 0.95
set_timing_derate -late  1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

figure setup_slack_ns [worst_slack max]
figure hold_slack_ns  [worst_slack min]

# ---------------------------------------------------------------- electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure slew_violations        [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
figure fanout_violations      [sta::max_fanout_violation_count]

# ---------------------------------------------------------------- antennas
# The layout is the same at every corner, so it is checked once.
if {$corner eq "slow"} {
    figure antenna_nets [check_antennas -verbose]
}
