source [file join [file dirname [info script]] common.tcl]

# every written library is named after the corner, and a second one in a session is refused as a library that
# already exists. The Makefile therefore reads each Liberty file in a run of its own.
set libraries [env_files STA_LIBERTY]
foreach library $libraries {
    read_liberty $library
    puts "read $library"
}
set summary "[llength $libraries] Liberty file(s) read"

# the SDF on the linked design
proc annotation_rows {text what} {
    set rows 0
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(.*?)\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> name total annotated missing]} {
            continue
        }
        incr rows
        if {$missing != 0 || $annotated + $missing != $total} {
            fail "[expr {$name eq "" ? "all $what" : $name}]: $missing of $total not annotated"
        }
    }
    if {$rows == 0} {
        fail "no table of annotated $what in the report"
    }
}

if {[info exists ::env(STA_NETLIST)]} {
    set netlist [env_file STA_NETLIST]
    set design [env_value STA_DESIGN]
    set sdf_path [env_file STA_SDF]
    set sdf [read_sdf_file $sdf_path]
    if {[dict get $sdf design] ne $design} {
        stop "$sdf_path: DESIGN is [dict get $sdf design], and the netlist's top is $design"
    }
    read_verilog $netlist
    link_design $design
    read_sdf $sdf_path
    puts "read $sdf_path"

    set delays [captured {report_annotated_delay -cell -report_unannotated}]
    puts $delays
    annotation_rows $delays "cell arcs"
    set checks [captured {report_annotated_check -report_unannotated}]
    puts $checks
    annotation_rows $checks "timing checks"
    append summary " and [file tail $sdf_path] annotated on every cell arc and timing check of $design"
}

finish $summary
