source [file join [file dirname [info script]] common.tcl]

set liberty [env_file STA_LIBERTY]
set netlist [env_file STA_NETLIST]
set design [env_value STA_DESIGN]
set sdf_path [env_file STA_SDF]
set conditions [env_file STA_CONDITIONS]
set list_path [env_file STA_PATHS]

# clock, setup pin and timed paths
proc read_paths {path} {
    set clock ""
    set setup ""
    set paths {}
    set names {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $line "#"] 0]]
        if {[llength $words] == 0} {
            continue
        }
        set where "$path:$number"
        switch -- [lindex $words 0] {
            clock {
                lassign $words - port period
                if {[llength $words] != 3 || ![is_number $period] || $period <= 0 || $clock ne ""} {
                    stop "$where: one line of clock, its port and its period in ns is expected"
                }
                set clock $port
            }
            setup {
                if {[llength $words] != 2 || $setup ne ""} {
                    stop "$where: one line of setup and a data pin is expected"
                }
                set setup [lindex $words 1]
            }
            path {
                lassign $words - name start start_edge pin pin_edge
                if {[llength $words] != 6 || $start_edge ni {rise fall} || $pin_edge ni {rise fall}} {
                    stop "$where: path, a name, the launching port and rise or fall, the pin and rise or fall is\
                          expected"
                }
                if {$name in $names} {
                    stop "$where: path $name is given twice"
                }
                lappend names $name
                lappend paths [list $name $start $start_edge $pin $pin_edge]
            }
            default {
                stop "$where: a line of clock, setup or path is expected"
            }
        }
    }
    if {$clock eq "" || $setup eq "" || [llength $paths] == 0} {
        stop "$path: a clock, a setup pin and at least one path are needed"
    }
    return [dict create clock $clock period $period setup $setup paths $paths]
}

set timed [read_paths $list_path]
set clock [dict get $timed clock]
set sdf [read_sdf_file $sdf_path]
if {[dict get $sdf design] ne $design} {
    stop "$sdf_path: DESIGN is [dict get $sdf design], and the netlist's top is $design"
}

read_design $liberty $netlist $design
apply_conditions $conditions
read_sdf $sdf_path

# the clear's arc carries no arrival unless enabled
set sta_preset_clear_arcs_enabled 1

# a propagated clock gives the register clock pins the port's slew, at which the SDF was worked out, where an
# ideal clock would give them its own transition of zero
create_clock -name $clock -period [dict get $timed period] [get_ports $clock]
set_propagated_clock [all_clocks]
puts "clock $clock: period [dict get $timed period] ns"

# every other launching port arrives at the clock's edge, so its arrival is counted from its own crossing
set launching {}
foreach path [dict get $timed paths] {
    lassign $path name start start_edge pin
    if {[llength [get_ports -quiet $start]] != 1} {
        stop "$list_path: path $name starts at $start, which is no port of $design"
    }
    if {[llength [get_pins -quiet $pin]] != 1} {
        stop "$list_path: path $name ends at $pin, which is no pin of $design"
    }
    if {$start eq $clock && $start_edge ne "rise"} {
        stop "$list_path: path $name starts at the clock's falling edge, and create_clock's waveform launches\
              on the rising one"
    }
    if {$start ne $clock && $start ni $launching} {
        lappend launching $start
        set_input_delay 0 -clock $clock [get_ports $start]
    }
}

# setup of the capturing stage
set setup [dict get $timed setup]
if {[llength [get_pins -quiet $setup]] != 1} {
    stop "$list_path: the setup pin $setup is no pin of $design"
}
report_checks -to [get_pins $setup] -path_delay max -format full -digits 6
set ends [find_timing_paths -to [get_pins $setup] -path_delay max]
if {[llength $ends] != 1 || [[lindex $ends 0] check_role] ne "setup"} {
    stop "$setup: no one setup check reported"
}
puts [format "setup_slack %s %.6f" $setup [ns [[lindex $ends 0] slack]]]

# the one arrival at a pin's edge of the path from the port's edge
# OpenSTA's path at a pin lists its pins back to the port. The port's edge is that of the path's start unless a
# register output starts it, as on every clock path.
proc arrival_of {name start start_edge pin pin_edge} {
    set object [get_pins $pin]
    get_property $object arrival_max_$pin_edge
    set found {}
    set route ""
    set iterator [sta::Vertex_path_iterator [lindex [$object vertices] 0] $pin_edge max]
    while {[$iterator has_next]} {
        set path [$iterator next]
        set pins [lreverse [lmap step [$path pins] {get_full_name $step}]]
        if {[lindex $pins 0] ne $start} {
            continue
        }
        set first [$path start_path]
        if {[get_full_name [$first pin]] eq $start && [$first edge] ne [expr {$start_edge eq "rise" ? "^" : "v"}]} {
            continue
        }
        lappend found [ns [$path arrival]]
        set route [join $pins " "]
    }
    $iterator finish
    if {[llength $found] != 1} {
        stop "path $name: [llength $found] arrivals at $pin $pin_edge from $start $start_edge, where one is expected"
    }
    puts "path $name: $route"
    return [lindex $found 0]
}

foreach path [dict get $timed paths] {
    lassign $path name start start_edge pin pin_edge
    puts [format "arrival %s %.6f" $name [arrival_of $name $start $start_edge $pin $pin_edge]]
}

finish "[llength [dict get $timed paths]] arrivals of $design and the setup slack of $setup at the\
        [dict get $timed period] ns clock"
