source [file join [file dirname [info script]] common.tcl]

# the two-stage synchroniser and the flip-flop with a clear of the design
set launch sync_first
set capture sync_second
set cleared cleared
set clock_port clk
set reset_port rst_n

# limits and margins in ns
# a reported check value may differ from the file's by the SDF's last digit (1 fs)
set margin 0.1
set slack_limit 0.001
set value_limit 0.000001
set reset_delay 0.5

set liberty [env_file STA_LIBERTY]
set netlist [env_file STA_NETLIST]
set design [env_value STA_DESIGN]
set sdf_path [env_file STA_SDF]
set conditions [env_file STA_CONDITIONS]

# the periods and hand sums are worked from STA_HAND_SDF when it is set, so that a test can give OpenSTA a
# file whose values differ from those of the hand sums
set hand_path $sdf_path
if {[info exists ::env(STA_HAND_SDF)]} {
    set hand_path [env_file STA_HAND_SDF]
}
set annotated [read_sdf_file $sdf_path]
set hand [read_sdf_file $hand_path]
foreach {sdf path} [list $annotated $sdf_path $hand $hand_path] {
    if {[dict get $sdf design] ne $design} {
        stop "$path: DESIGN is [dict get $sdf design], and the netlist's top is $design"
    }
}

read_design $liberty $netlist $design
apply_conditions $conditions
read_sdf $sdf_path

proc near {what reported expected limit} {
    set difference [expr {$reported - $expected}]
    puts [format "%s: reported %s ps, expected %s ps, difference %s ps" $what [ps $reported] [ps $expected] \
              [ps $difference]]
    if {abs($difference) > $limit} {
        fail "$what is [ps $difference] ps from its expected value, over the limit of [ps $limit] ps"
    }
}

# slack, check value and data arrival of the one path end of a report, in ns
# the values are taken before any other search, because the next report frees OpenSTA's path ends
proc path_end {what role arguments} {
    report_checks {*}$arguments -path_delay max -format full -digits 6
    set ends [find_timing_paths {*}$arguments -path_delay max]
    if {[llength $ends] != 1} {
        stop "$what: [llength $ends] path ends reported, where one is expected"
    }
    set end [lindex $ends 0]
    if {[$end check_role] ne $role} {
        stop "$what: the path ends on a [$end check_role] check, not $role"
    }
    return [dict create slack [ns [$end slack]] check [ns [$end margin]] arrival [ns [$end data_arrival_time]]]
}

# setup of the synchroniser
# the period makes the worse data edge miss setup by margin
set sums [dict create]
foreach edge {rise fall} sdf_edge {posedge negedge} column {3 4} {
    set delay [lindex [sdf_iopath_of $hand $launch posedge CLK Q $hand_path] $column]
    set setup [lindex [sdf_check_of $hand $capture SETUPHOLD $sdf_edge D posedge CLK $hand_path] 5]
    if {$delay eq ""} {
        stop "$hand_path: $launch CLK to Q has no $edge value"
    }
    dict set sums $edge [list $delay $setup]
}
lassign [dict get $sums rise] rise_delay rise_setup
lassign [dict get $sums fall] fall_delay fall_setup
set setup_period [expr {max($rise_delay + $rise_setup, $fall_delay + $fall_setup) - $margin}]
if {$setup_period <= 0} {
    stop "the setup period would be $setup_period ns"
}
create_clock -name clk -period $setup_period [get_ports $clock_port]
puts "clock $clock_port: period [format %.6f $setup_period] ns"

foreach edge {rise fall} sdf_edge {posedge negedge} column {3 4} {
    lassign [dict get $sums $edge] delay setup
    set what "setup of $capture/D $edge"
    set end [path_end $what setup [list -from $launch/CLK -${edge}_to $capture/D]]
    set file_delay [lindex [sdf_iopath_of $annotated $launch posedge CLK Q $sdf_path] $column]
    set file_setup [lindex [sdf_check_of $annotated $capture SETUPHOLD $sdf_edge D posedge CLK $sdf_path] 5]
    near "$what, setup time" [dict get $end check] $file_setup $value_limit
    near "$what, data arrival (clock-to-Q alone)" [dict get $end arrival] $file_delay $value_limit
    set sum "period [format %.6f $setup_period] - clock-to-Q $delay - setup $setup"
    near "$what, slack ($sum)" [dict get $end slack] [expr {$setup_period - $delay - $setup}] $slack_limit
}
set end [path_end "setup of $capture/D" setup [list -from $launch/CLK -to $capture/D]]
near "setup of $capture/D, worse edge, slack" [dict get $end slack] [expr {-$margin}] $slack_limit

# recovery of the clear
set recovery [lindex [sdf_check_of $hand $cleared RECREM posedge RESET_B posedge CLK $hand_path] 5]
set recovery_period [expr {$reset_delay + $recovery - $margin}]
if {$recovery_period <= 0} {
    stop "the recovery period would be $recovery_period ns"
}
create_clock -name clk -period $recovery_period [get_ports $clock_port]
set_input_delay $reset_delay -clock clk [get_ports $reset_port]
puts "clock $clock_port: period [format %.6f $recovery_period] ns, $reset_port delayed by $reset_delay ns"

set what "recovery of $cleared/RESET_B"
set end [path_end $what recovery [list -from [get_ports $reset_port] -rise_to $cleared/RESET_B]]
set file_recovery [lindex [sdf_check_of $annotated $cleared RECREM posedge RESET_B posedge CLK $sdf_path] 5]
near "$what, recovery time" [dict get $end check] $file_recovery $value_limit
near "$what, data arrival (input delay alone)" [dict get $end arrival] $reset_delay $value_limit
set sum "period [format %.6f $recovery_period] - input delay $reset_delay - recovery $recovery"
near "$what, slack ($sum)" [dict get $end slack] [expr {$recovery_period - $reset_delay - $recovery}] $slack_limit

finish "setup and recovery slacks within [ps $slack_limit] ps of their hand sums, and the check values\
        those of [file tail $sdf_path]"
