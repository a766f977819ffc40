# compiles an Icarus bench from a source list, runs it and passes on its one count
# usage: tclsh tools/icarus_bench.tcl FIGURE SOURCE_LIST [+PLUSARG ...]

namespace eval icarusbench {}

# source files of a list, one a line; blank lines and # comments are skipped
proc icarusbench::sources {list_path} {
    if {![file isfile $list_path]} {
        error "no source list $list_path"
    }
    set channel [open $list_path]
    set text [read $channel]
    close $channel
    set files {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![file isfile $line]} {
            error "$list_path names $line, which does not exist"
        }
        lappend files $line
    }
    if {[llength $files] == 0} {
        error "$list_path names no source"
    }
    return $files
}

# the one non-negative count printed as "NAME = N"
proc icarusbench::figure {output name} {
    set values {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(FATAL|ERROR):} $line]} {
            error "the simulation reported: $line"
        }
        if {[regexp "^[regsub -all {\W} $name {\\&}]\\s*=\\s*(.*)\$" $line -> value]} {
            if {![regexp {^\d+$} $value]} {
                error "garbled count: $line"
            }
            lappend values [scan $value %d]
        }
    }
    if {[llength $values] == 0} {
        error "no $name printed"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    lindex $values 0
}

proc icarusbench::run {name list_path plusargs work} {
    set files [sources $list_path]
    file mkdir $work
    set image [file join $work [file rootname [file tail $list_path]].vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} output]} {
        error "compilation failed:\n$output"
    }
    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} output options]
    puts $output
    if {$status} {
        error "the simulation failed: [dict get $options -errorcode]"
    }
    figure $output $name
}

proc icarusbench::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: icarus_bench.tcl FIGURE SOURCE_LIST \[+PLUSARG ...\]"
    }
    set plusargs [lrange $arguments 2 end]
    foreach argument $plusargs {
        if {[string index $argument 0] ne "+"} {
            error "$argument is not a plusarg"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work build/icarus
    }
    run [lindex $arguments 0] [lindex $arguments 1] $plusargs $work
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {icarusbench::main $argv} message]} {
        puts stderr "icarus_bench: $message"
        exit 1
    }
}
