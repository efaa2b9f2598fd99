source [file join [file dirname [info script]] common.tcl]

# relative difference allowed between an IOPATH value and OpenSTA's own delay of the arc
set limit 0.005

set liberty [env_file STA_LIBERTY]
set netlist [env_file STA_NETLIST]
set design [env_value STA_DESIGN]
set sdf_path [env_file STA_SDF]
set conditions [env_file STA_CONDITIONS]

set sdf [read_sdf_file $sdf_path]
if {[dict get $sdf design] ne $design} {
    stop "$sdf_path: DESIGN is [dict get $sdf design], and the netlist's top is $design"
}

# no SDF and no clock
# an ideal clock would give every register clock pin the clock's own transition (zero unless set), where the
# SDF was worked out at the slew propagated from the clock port and through the clock gate; with no clock
# defined, OpenSTA propagates the port slews to those pins as it does to every other pin
read_design $liberty $netlist $design
apply_conditions $conditions

# clear and preset arcs are left out of OpenSTA's slews unless enabled, whereas the SDF writer takes the worst
# slew of every arc into a net (0.067388 ns from RESET_B against 0.064512 ns from CLK on q_reset falling)
set sta_preset_clear_arcs_enabled 1

# arcs of one report_dcalc, as {from from_edge to to_edge delay}
proc dcalc_arcs {from to} {
    set text [captured {report_dcalc -from $from -to $to -max -digits 6}]
    set arcs {}
    set pending {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from_pin from_edge to_pin to_edge]} {
            if {$pending ne ""} {
                stop "$from to $to: no delay for the arc [lrange $pending 0 3]"
            }
            set pending [list $from_pin $from_edge $to_pin $to_edge]
        } elseif {[regexp {^Delay = (\S+)$} $line -> delay]} {
            if {$pending eq "" || ![is_number $delay]} {
                stop "$from to $to: a delay line that follows no arc: $line"
            }
            lappend arcs [linsert $pending end $delay]
            set pending {}
        }
    }
    if {$pending ne ""} {
        stop "$from to $to: no delay for the arc [lrange $pending 0 3]"
    }
    return $arcs
}

set matched [dict create]
set compared 0
set worst -1
set worst_arc ""
foreach instance [get_cells *] {
    set name [get_full_name $instance]
    set cell [sdf_cell_of $sdf $name $sdf_path]
    set type [get_property $instance ref_name]
    if {[dict get $cell type] ne $type} {
        fail "$name: CELLTYPE [dict get $cell type] in the SDF, $type in the netlist"
    }
    set inputs {}
    set outputs {}
    foreach pin [get_pins -of_objects $instance] {
        if {[get_property $pin direction] eq "input"} {
            lappend inputs $pin
        } else {
            lappend outputs $pin
        }
    }
    foreach from $inputs {
        foreach to $outputs {
            foreach arc [dcalc_arcs $from $to] {
                lassign $arc from_pin from_edge to_pin to_edge delay
                set text "$name $from_pin $from_edge -> $to_pin $to_edge"
                if {$from_pin ne [get_property $from lib_pin_name] || $to_pin ne [get_property $to lib_pin_name]} {
                    stop "$text: reported for [get_full_name $from] to [get_full_name $to]"
                }

                # the IOPATH whose edge, if it has one, is the arc's input edge, and its value of the output edge
                set edge [expr {$from_edge eq "^" ? "posedge" : "negedge"}]
                set found {}
                set index 0
                foreach entry [dict get $cell paths] {
                    lassign $entry entry_edge entry_from entry_to
                    if {$entry_from eq $from_pin && $entry_to eq $to_pin && $entry_edge in [list "" $edge]} {
                        lappend found $index
                    }
                    incr index
                }
                if {[llength $found] != 1} {
                    fail "$text: [llength $found] IOPATH entries in the SDF, where one is expected"
                    continue
                }
                set column [expr {$to_edge eq "^" ? 3 : 4}]
                set key [list $name [lindex $found 0] $column]
                if {[dict exists $matched $key]} {
                    fail "$text: its IOPATH value is also that of [dict get $matched $key]"
                    continue
                }
                dict set matched $key $text
                set value [lindex [dict get $cell paths] [lindex $found 0] $column]
                if {$value eq ""} {
                    fail "$text: the IOPATH has no value for this edge"
                    continue
                }
                if {$delay <= 0} {
                    fail "$text: OpenSTA's delay is $delay ns"
                    continue
                }
                set difference [expr {abs($value - $delay) / $delay}]
                incr compared
                puts [format "%s: SDF %s ns, report_dcalc %s ns, difference %.4f%%" $text $value $delay \
                          [expr {100.0 * $difference}]]
                if {$difference > $worst} {
                    set worst $difference
                    set worst_arc $text
                }
                if {$difference > $limit} {
                    fail "$text: the SDF's $value ns is [format %.4f [expr {100.0 * $difference}]]% from\
                          OpenSTA's $delay ns, over the limit of [expr {100.0 * $limit}]%"
                }
            }
        }
    }
}

# every value of the SDF has its arc, and every CELL its instance
dict for {name cell} [dict get $sdf cells] {
    if {[llength [get_cells -quiet $name]] != 1} {
        fail "$sdf_path: instance $name is not in $design"
        continue
    }
    set index 0
    foreach entry [dict get $cell paths] {
        foreach column {3 4} edge {rise fall} {
            if {[lindex $entry $column] ne "" && ![dict exists $matched [list $name $index $column]]} {
                fail "$sdf_path: $name IOPATH [lrange $entry 0 2] $edge: OpenSTA has no such arc"
            }
        }
        incr index
    }
}

if {$compared == 0} {
    stop "no arc compared"
}
puts [format "worst: %s, difference %.4f%%" $worst_arc [expr {100.0 * $worst}]]
finish "$compared arc delays of [dict size [dict get $sdf cells]] instances within [expr {100.0 * $limit}]% of\
        report_dcalc"
