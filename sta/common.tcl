set failures 0

proc fail {message} {
    global failures
    incr failures
    puts "FAIL: $message"
}

# the run stops here when a check failed, so that the wrapper sees no PASS line
proc finish {summary} {
    global failures
    if {$failures > 0} {
        puts "FAIL: $failures of the checks above failed"
        exit 1
    }
    puts "PASS: $summary"
}

proc stop {message} {
    fail $message
    finish ""
}

# inputs
proc env_value {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        stop "$name is not set"
    }
    return [string trim $::env($name)]
}

proc env_files {name} {
    set files {}
    foreach path [env_value $name] {
        if {![file isfile $path] || ![file readable $path]} {
            stop "$name names a file that cannot be read: $path"
        }
        lappend files $path
    }
    return $files
}

proc env_file {name} {
    set files [env_files $name]
    if {[llength $files] != 1} {
        stop "$name must name one file, not [llength $files]"
    }
    return [lindex $files 0]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {text} {
    return [string is double -strict $text]
}

# sdf reading
# a node is {L child...} for a parenthesised list and {A text} for an atom
proc sdf_tree {path} {
    set text [read_text $path]
    set pattern {\(|\)|"[^"]*"|[^\s()"]+}
    regsub -all $pattern $text "" rest
    if {[string trim $rest] ne ""} {
        stop "$path: an unmatched quote"
    }
    set tokens [regexp -all -inline $pattern $text]
    set stack [list [list L]]
    foreach token $tokens {
        if {$token eq "("} {
            lappend stack [list L]
        } elseif {$token eq ")"} {
            if {[llength $stack] < 2} {
                stop "$path: a closing parenthesis too many"
            }
            set node [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            lappend parent $node
            lset stack end $parent
        } else {
            set parent [lindex $stack end]
            lappend parent [list A [string trim $token \"]]
            lset stack end $parent
        }
    }
    if {[llength $stack] != 1} {
        stop "$path: [expr {[llength $stack] - 1}] parentheses left open"
    }
    set top [lrange [lindex $stack 0] 1 end]
    if {[llength $top] != 1 || [keyword [lindex $top 0]] ne "DELAYFILE"} {
        stop "$path: the file is not one DELAYFILE"
    }
    return [lindex $top 0]
}

proc is_list {node} {
    return [expr {[lindex $node 0] eq "L"}]
}

proc children {node} {
    return [lrange $node 1 end]
}

proc keyword {node} {
    if {![is_list $node] || [llength $node] < 2} {
        return ""
    }
    set first [lindex $node 1]
    if {[is_list $first]} {
        return ""
    }
    return [string toupper [lindex $first 1]]
}

proc atom {node where} {
    if {[is_list $node]} {
        stop "$where: a name is expected, not a list"
    }
    return [lindex $node 1]
}

# a port, bare or as (posedge NAME) or (negedge NAME)
proc sdf_port {node where} {
    if {![is_list $node]} {
        return [list "" [lindex $node 1]]
    }
    set parts [children $node]
    set edge [string tolower [atom [lindex $parts 0] $where]]
    if {[llength $parts] != 2 || $edge ni {posedge negedge}} {
        stop "$where: a port is expected, a name or (posedge NAME) or (negedge NAME)"
    }
    return [list $edge [atom [lindex $parts 1] $where]]
}

# one value, (NUMBER), or () where the writer gives none
proc sdf_value {node where} {
    if {![is_list $node]} {
        stop "$where: a value in parentheses is expected"
    }
    set parts [children $node]
    if {[llength $parts] == 0} {
        return ""
    }
    set text [atom [lindex $parts 0] $where]
    if {[llength $parts] != 1 || ![is_number $text]} {
        stop "$where: not a single value: $text"
    }
    return $text
}

# the design and, by instance, its cell type, IOPATH entries {edge from to rise fall} and checks
# {kind data_edge data reference_edge reference first second}, in ns
proc read_sdf_file {path} {
    set tree [sdf_tree $path]
    set design ""
    set cells [dict create]
    foreach entry [lrange [children $tree] 1 end] {
        set key [keyword $entry]
        set parts [lrange [children $entry] 1 end]
        switch -- $key {
            SDFVERSION - VENDOR - PROGRAM - VERSION - DATE - PROCESS - VOLTAGE - TEMPERATURE {}
            DESIGN {
                set design [atom [lindex $parts 0] "$path DESIGN"]
            }
            DIVIDER {
                if {[atom [lindex $parts 0] "$path DIVIDER"] ne "/"} {
                    stop "$path: a divider other than /"
                }
            }
            TIMESCALE {
                if {[string map {" " ""} [join [lmap part $parts {atom $part "$path TIMESCALE"}] ""]] ne "1ns"} {
                    stop "$path: a time scale other than 1ns"
                }
            }
            CELL {
                lassign [sdf_cell $entry $path] instance cell
                if {[dict exists $cells $instance]} {
                    stop "$path: instance $instance has two CELL entries"
                }
                dict set cells $instance $cell
            }
            default {
                stop "$path: an entry that the check does not read: [expr {$key eq "" ? "a bare value" : $key}]"
            }
        }
    }
    if {$design eq ""} {
        stop "$path: no DESIGN"
    }
    if {[dict size $cells] == 0} {
        stop "$path: no CELL"
    }
    return [dict create design $design cells $cells]
}

proc sdf_cell {node path} {
    set instance ""
    set cell [dict create type "" paths {} checks {}]
    foreach entry [lrange [children $node] 1 end] {
        set key [keyword $entry]
        set parts [lrange [children $entry] 1 end]
        switch -- $key {
            CELLTYPE {
                dict set cell type [atom [lindex $parts 0] "$path CELLTYPE"]
            }
            INSTANCE {
                if {[llength $parts] != 1} {
                    stop "$path: an INSTANCE without one name"
                }
                set instance [atom [lindex $parts 0] "$path INSTANCE"]
                if {[string first / $instance] >= 0 || $instance eq "*"} {
                    stop "$path: a hierarchical or wildcard instance: $instance"
                }
            }
            DELAY {
                foreach block $parts {
                    if {[keyword $block] ne "ABSOLUTE"} {
                        stop "$path $instance: a DELAY block other than ABSOLUTE: [keyword $block]"
                    }
                    foreach path_node [lrange [children $block] 1 end] {
                        dict lappend cell paths [sdf_iopath $path_node "$path $instance"]
                    }
                }
            }
            TIMINGCHECK {
                foreach check $parts {
                    dict lappend cell checks [sdf_check $check "$path $instance"]
                }
            }
            default {
                stop "$path: a CELL entry that the check does not read: [expr {$key eq "" ? "a bare value" : $key}]"
            }
        }
    }
    if {$instance eq "" || [dict get $cell type] eq ""} {
        stop "$path: a CELL without INSTANCE or CELLTYPE"
    }
    return [list $instance $cell]
}

proc sdf_iopath {node where} {
    set parts [lrange [children $node] 1 end]
    if {[keyword $node] ne "IOPATH" || [llength $parts] != 4} {
        stop "$where: an ABSOLUTE entry other than IOPATH with a rise and a fall value"
    }
    lassign [sdf_port [lindex $parts 0] $where] edge from
    set to [atom [lindex $parts 1] $where]
    set rise [sdf_value [lindex $parts 2] "$where IOPATH $from $to"]
    set fall [sdf_value [lindex $parts 3] "$where IOPATH $from $to"]
    if {$rise eq "" && $fall eq ""} {
        stop "$where: IOPATH $from $to has no value"
    }
    return [list $edge $from $to $rise $fall]
}

proc sdf_check {node where} {
    set kind [keyword $node]
    set parts [lrange [children $node] 1 end]
    switch -- $kind {
        SETUPHOLD - RECREM {
            if {[llength $parts] != 4} {
                stop "$where: $kind without two ports and two values"
            }
            lassign [sdf_port [lindex $parts 0] $where] data_edge data
            lassign [sdf_port [lindex $parts 1] $where] reference_edge reference
            set first [sdf_value [lindex $parts 2] "$where $kind $data"]
            set second [sdf_value [lindex $parts 3] "$where $kind $data"]
        }
        WIDTH {
            if {[llength $parts] != 2} {
                stop "$where: WIDTH without a port and a value"
            }
            set data_edge ""
            set data ""
            lassign [sdf_port [lindex $parts 0] $where] reference_edge reference
            set first [sdf_value [lindex $parts 1] "$where WIDTH $reference"]
            set second ""
        }
        default {
            stop "$where: a timing check that the check does not read: $kind"
        }
    }
    if {$first eq ""} {
        stop "$where: $kind of $data $reference has no value"
    }
    return [list $kind $data_edge $data $reference_edge $reference $first $second]
}

proc sdf_cell_of {sdf instance path} {
    if {![dict exists $sdf cells $instance]} {
        stop "$path: no CELL for instance $instance"
    }
    return [dict get $sdf cells $instance]
}

# the one IOPATH of an instance from a pin's edge to a pin
proc sdf_iopath_of {sdf instance edge from to path} {
    set found {}
    foreach entry [dict get [sdf_cell_of $sdf $instance $path] paths] {
        lassign $entry entry_edge entry_from entry_to
        if {$entry_edge eq $edge && $entry_from eq $from && $entry_to eq $to} {
            lappend found $entry
        }
    }
    if {[llength $found] != 1} {
        stop "$path: [llength $found] IOPATH entries of $instance from $edge $from to $to, where one is expected"
    }
    return [lindex $found 0]
}

proc sdf_check_of {sdf instance kind data_edge data reference_edge reference path} {
    set found {}
    foreach entry [dict get [sdf_cell_of $sdf $instance $path] checks] {
        if {[lrange $entry 0 4] eq [list $kind $data_edge $data $reference_edge $reference]} {
            lappend found $entry
        }
    }
    if {[llength $found] != 1} {
        stop "$path: [llength $found] $kind entries of $instance for $data_edge $data and\
              $reference_edge $reference, where one is expected"
    }
    return [lindex $found 0]
}

# design conditions
# every input port must have its slew, because OpenSTA would take a port without one as an ideal edge
proc apply_conditions {path} {
    set slews [dict create]
    set loads [dict create]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set words [regexp -all -inline {\S+} [lindex [split $line "#"] 0]]
        if {[llength $words] == 0} {
            continue
        }
        lassign $words key name value
        if {[llength $words] != 3 || $key ni {input_slew wire_cap} || ![is_number $value] || $value < 0} {
            stop "$path:$number: a line of input_slew or wire_cap, a name and a value is expected"
        }
        if {$key eq "input_slew"} {
            set port [get_ports -quiet $name]
            if {[llength $port] != 1 || [get_property $port direction] ne "input"} {
                stop "$path:$number: $name is no input port"
            }
            if {[dict exists $slews $name]} {
                stop "$path:$number: $name is given twice"
            }
            dict set slews $name $value
            set_input_transition $value $port
        } else {
            set net [get_nets -quiet $name]
            if {[llength $net] != 1} {
                stop "$path:$number: $name is no net"
            }
            if {[dict exists $loads $name]} {
                stop "$path:$number: $name is given twice"
            }
            dict set loads $name $value
            set_load $value $net
        }
    }
    foreach port [get_ports *] {
        set name [get_full_name $port]
        if {[get_property $port direction] eq "input" && ![dict exists $slews $name]} {
            stop "$path: no input_slew for port $name"
        }
    }
    return $slews
}

# the printed output of a script run in the caller's scope
# OpenSTA's with_output_to_variable runs its body in its own scope and drops any error, so it is not used
proc captured {script} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $script} result]
    set text [sta::redirect_string_end]
    if {$status != 0} {
        stop "[string trim $script]: $result"
    }
    return $text
}

proc read_design {liberty netlist design} {
    read_liberty $liberty
    read_verilog $netlist
    link_design $design
}

proc ns {seconds} {
    return [sta::time_sta_ui $seconds]
}

proc ps {value} {
    set text [format %.3f [expr {$value * 1000.0}]]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}
