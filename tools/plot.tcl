# datasheet plots as plain SVG, converted to PNG with ImageMagick
# usage: tclsh tools/plot.tcl response|thd|startup OUT.svg RUN_DIR...

source [file join [file dirname [info script]] bench_figures.tcl]
source [file join [file dirname [info script]] filter_coefficients.tcl]

namespace eval plot {
    variable width 800
    variable height 500
    variable left 80
    variable right 30
    variable top 60
    variable bottom 60
    variable colors {#1f5fa8 #c8402a #2a8a3e #7a4fa0 #b07d12}
}

# figure reductions

# "name = number" lines of a run log, as a dict
proc plot::read_figures {path} {
    if {![file readable $path]} {
        error "run log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# gain_<bin>_db figures as a list of {frequency gain}, in rising frequency; bins are 50 kHz apart
proc plot::response_points {figures} {
    set points {}
    dict for {name value} $figures {
        if {[regexp {^gain_([0-9]+)_db$} $name -> bin]} {
            lappend points [list [expr {$bin * 50e3}] $value]
        }
    }
    if {[llength $points] < 2} {
        error "fewer than two gain_<bin>_db figures"
    }
    return [lsort -real -index 0 $points]
}

# "f_hz gain_db" lines of the model's response
proc plot::read_model {path} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] "\n"]
    close $channel
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} continue
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "$path line $number is not \"f_hz gain_db\""
        }
        lappend points $fields
    }
    if {[llength $points] < 2} {
        error "$path holds fewer than two points"
    }
    return [lsort -real -index 0 $points]
}

# every bin of a coherent record against the fundamental, in dBc, dc left out
proc plot::spectrum_dbc {samples fundamental} {
    set reference [waveform::amplitude $samples $fundamental]
    if {$reference < 1e-9} {
        error "the fundamental at bin $fundamental is zero"
    }
    set count [llength $samples]
    set result {}
    for {set bin 1} {2 * $bin < $count} {incr bin} {
        set level [expr {max([waveform::amplitude $samples $bin] / $reference, 1e-9)}]
        lappend result [list $bin [expr {20.0 * log10($level)}]]
    }
    return $result
}

# drawing

proc plot::escape {text} {
    string map {& &amp; < &lt; > &gt;} $text
}

# a new figure: axis ranges, log or linear x, title and axis labels
proc plot::figure {title xlabel ylabel xrange yrange {xscale linear}} {
    variable width
    variable height
    dict create title $title xlabel $xlabel ylabel $ylabel xrange $xrange yrange $yrange \
        xscale $xscale body {} legend {}
}

proc plot::x {figure value} {
    variable width
    variable left
    variable right
    lassign [dict get $figure xrange] low high
    if {[dict get $figure xscale] eq "log"} {
        set fraction [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    } else {
        set fraction [expr {($value - $low) / double($high - $low)}]
    }
    expr {$left + $fraction * ($width - $left - $right)}
}

proc plot::y {figure value} {
    variable height
    variable top
    variable bottom
    lassign [dict get $figure yrange] low high
    set value [expr {min(max($value, $low), $high)}]
    expr {$height - $bottom - ($value - $low) / double($high - $low) * ($height - $top - $bottom)}
}

proc plot::add {figureName text} {
    upvar 1 $figureName figure
    dict append figure body "$text\n"
}

# every stroke carries stroke-opacity 1 after its colour, since ImageMagick's own SVG renderer
# otherwise starts from a transparent stroke and draws no line at all
proc plot::line {figureName points color label {dash {}}} {
    upvar 1 $figureName figure
    set coordinates {}
    foreach point $points {
        lassign $point px py
        lappend coordinates [format "%.1f,%.1f" [x $figure $px] [y $figure $py]]
    }
    set style [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
    add figure "<polyline fill=\"none\" stroke=\"$color\" stroke-opacity=\"1\" stroke-width=\"2\"$style points=\"[join $coordinates { }]\"/>"
    if {$label ne ""} {
        dict lappend figure legend [list $label $color line $dash]
    }
}

proc plot::markers {figureName points color label {radius 4}} {
    upvar 1 $figureName figure
    foreach point $points {
        lassign $point px py
        add figure [format "<circle cx=\"%.1f\" cy=\"%.1f\" r=\"%.1f\" fill=\"%s\"/>" \
            [x $figure $px] [y $figure $py] $radius $color]
    }
    if {$label ne ""} {
        dict lappend figure legend [list $label $color marker {}]
    }
}

# vertical bars from the bottom of the y range, for a spectrum
proc plot::stems {figureName points color} {
    upvar 1 $figureName figure
    set base [y $figure [lindex [dict get $figure yrange] 0]]
    foreach point $points {
        lassign $point px py
        set column [x $figure $px]
        add figure [format "<line x1=\"%.1f\" y1=\"%.1f\" x2=\"%.1f\" y2=\"%.1f\" stroke=\"%s\" stroke-opacity=\"1\" stroke-width=\"3\"/>" \
            $column $base $column [y $figure $py] $color]
    }
}

# a labelled vertical marker, such as an event in time
proc plot::event {figureName at label {row 0}} {
    variable top
    variable height
    variable bottom
    upvar 1 $figureName figure
    set column [x $figure $at]
    add figure [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"#777777\" stroke-opacity=\"1\" stroke-dasharray=\"5,4\"/>" \
        $column $top $column [expr {$height - $bottom}]]
    add figure [format "<text x=\"%.1f\" y=\"%d\" font-size=\"13\" fill=\"#444444\">%s</text>" \
        [expr {$column + 4}] [expr {$top + 16 + 18 * $row}] [escape $label]]
}

proc plot::ticks {low high scale} {
    if {$scale eq "log"} {
        set result {}
        for {set decade [expr {int(floor(log10($low)))}]} {$decade <= int(ceil(log10($high)))} {incr decade} {
            foreach step {1 2 5} {
                set value [expr {$step * 10.0 ** $decade}]
                if {$value >= $low * 0.999 && $value <= $high * 1.001} {
                    lappend result $value
                }
            }
        }
        return $result
    }
    set span [expr {$high - $low}]
    set step [expr {10.0 ** floor(log10($span / 5.0))}]
    foreach factor {1 2 5 10} {
        if {$span / ($step * $factor) <= 8} {
            set step [expr {$step * $factor}]
            break
        }
    }
    set result {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $span} {set value [expr {$value + $step}]} {
        lappend result $value
    }
    return $result
}

proc plot::label {value scale} {
    if {$scale eq "log"} {
        foreach {factor suffix} {1e6 M 1e3 k} {
            if {$value >= $factor} {
                return "[format %g [expr {$value / $factor}]]$suffix"
            }
        }
    }
    return [format %g [expr {abs($value) < 1e-12 ? 0 : $value}]]
}

proc plot::svg {figure} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    set plotRight [expr {$width - $right}]
    set plotBottom [expr {$height - $bottom}]
    set out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"DejaVu Sans\">\n"
    append out "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>\n"

    # grid and tick labels
    lassign [dict get $figure xrange] xlow xhigh
    foreach value [ticks $xlow $xhigh [dict get $figure xscale]] {
        set column [x $figure $value]
        append out [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"#dddddd\" stroke-opacity=\"1\"/>\n" $column $top $column $plotBottom]
        append out [format "<text x=\"%.1f\" y=\"%d\" font-size=\"13\" text-anchor=\"middle\">%s</text>\n" \
            $column [expr {$plotBottom + 18}] [label $value [dict get $figure xscale]]]
    }
    lassign [dict get $figure yrange] ylow yhigh
    foreach value [ticks $ylow $yhigh linear] {
        set row [y $figure $value]
        append out [format "<line x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"#dddddd\" stroke-opacity=\"1\"/>\n" $left $row $plotRight $row]
        append out [format "<text x=\"%d\" y=\"%.1f\" font-size=\"13\" text-anchor=\"end\">%s</text>\n" \
            [expr {$left - 6}] [expr {$row + 4}] [label $value linear]]
    }

    append out [dict get $figure body]
    append out "<rect x=\"$left\" y=\"$top\" width=\"[expr {$plotRight - $left}]\" height=\"[expr {$plotBottom - $top}]\" fill=\"none\" stroke=\"black\" stroke-opacity=\"1\"/>\n"

    # titles
    append out [format "<text x=\"%d\" y=\"%d\" font-size=\"16\" text-anchor=\"middle\">%s</text>\n" \
        [expr {$width / 2}] 24 [escape [dict get $figure title]]]
    append out [format "<text x=\"%d\" y=\"%d\" font-size=\"14\" text-anchor=\"middle\">%s</text>\n" \
        [expr {($left + $plotRight) / 2}] [expr {$height - 16}] [escape [dict get $figure xlabel]]]
    # ImageMagick's own renderer drops rotated text, so the y label sits above its axis
    append out [format "<text x=\"10\" y=\"%d\" font-size=\"14\">%s</text>\n" \
        [expr {$top - 10}] [escape [dict get $figure ylabel]]]

    # legend, top right inside the frame unless the figure asks for the bottom, right or left
    set row [expr {$top + 20}]
    set start [expr {$plotRight - 250}]
    if {[dict exists $figure legend_at] && [dict get $figure legend_at] in {bottom bottom_left}} {
        set row [expr {$plotBottom - 20 * [llength [dict get $figure legend]] + 8}]
        if {[dict get $figure legend_at] eq "bottom_left"} {
            set start [expr {$left + 20}]
        }
    }
    foreach entry [dict get $figure legend] {
        lassign $entry text color kind dash
        if {$kind eq "marker"} {
            append out [format "<circle cx=\"%d\" cy=\"%d\" r=\"4\" fill=\"%s\"/>\n" [expr {$start + 14}] [expr {$row - 4}] $color]
        } else {
            set style [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
            append out [format "<line x1=\"%d\" y1=\"%d\" x2=\"%d\" y2=\"%d\" stroke=\"%s\" stroke-opacity=\"1\" stroke-width=\"2\"%s/>\n" \
                $start [expr {$row - 4}] [expr {$start + 28}] [expr {$row - 4}] $color $style]
        }
        append out [format "<text x=\"%d\" y=\"%d\" font-size=\"13\">%s</text>\n" [expr {$start + 36}] $row [escape $text]]
        incr row 20
    }
    append out "</svg>\n"
    return $out
}

proc plot::write {figure path} {
    set channel [open $path w]
    puts -nonewline $channel [svg $figure]
    close $channel
}

# the three figures

proc plot::run_file {dir name} {
    set path [file join $dir $name]
    if {![file readable $path]} {
        error "$path is missing"
    }
    return $path
}

# gain of the whole filter at three corners (extracted core), the coefficients' curve and,
# when it has been made, the model's curve; arguments are run folders of bench response
proc plot::response {out runs} {
    set figure [figure "CORBI gain, vout read at the end of p2 (extracted core)" \
        "frequency (Hz)" "gain (dB)" {4e4 4e6} {-70 5} log]
    dict set figure legend_at bottom_left

    set k [filter::coefficients [filter::quantise [filter::scale [filter::ideal]]]]
    set curve {}
    for {set index 0} {$index <= 200} {incr index} {
        set f [expr {4e4 * 100.0 ** ($index / 200.0)}]
        lappend curve [list $f [filter::gainDb $f $k p2]]
    }
    line figure $curve #888888 "coefficients" {6,4}

    variable colors
    set index 0
    foreach dir $runs {
        set corner [file tail $dir]
        set color [lindex $colors $index]
        set points [response_points [read_figures [run_file $dir post.log]]]
        # markers shrink from corner to corner, so points that coincide stay visible
        line figure $points $color ""
        markers figure $points $color "$corner, transistors" [expr {6.5 - 1.5 * $index}]

        set model [file join build model response_$corner.txt]
        if {[file readable $model]} {
            line figure [read_model $model] $color "$corner, model" {2,3}
        } else {
            puts "plot response: no model curve for $corner ($model is not there)"
        }
        incr index
    }
    write $figure $out
}

# spectrum of vout at the read edges of one thd run
proc plot::thd {out dir} {
    set wave [waveform::read_columns [run_file $dir thd.txt] {phase vout source}]
    set edges [waveform::window_edges [figures::read_edges $wave] 5e-6 15e-6 80]
    set spectrum [spectrum_dbc [figures::sampled $wave vout $edges] 1]
    set figures [read_figures [run_file $dir post.log]]
    set title "CORBI output spectrum, 0.6 Vpp at 100 kHz, [file tail $dir] (extracted core)"
    if {[dict exists $figures thd_dbc]} {
        append title [format ", THD %.1f dBc" [dict get $figures thd_dbc]]
    }
    set figure [figure $title "frequency (MHz)" "level (dBc)" {0 4} {-120 5}]
    stems figure [lmap point $spectrum {list [expr {[lindex $point 0] * 0.1}] [lindex $point 1]}] #1f5fa8
    write $figure $out
}

# vout through the supply ramp and the overload of one startup run: the value at each read
# edge, over the band that vout covers within each 20 ns
proc plot::startup {out dir} {
    set wave [waveform::read_columns [run_file $dir startup.txt] {phase vout source}]
    set times [dict get $wave time]
    set values [dict get $wave vout]

    set band {}
    set slot -1
    foreach time $times value $values {
        set this [expr {int($time / 20e-9)}]
        if {$this != $slot} {
            if {$slot >= 0} {
                lappend band [list [expr {$slot * 0.02}] $low] [list [expr {$slot * 0.02 + 0.01}] $high]
            }
            set slot $this
            set low $value
            set high $value
        }
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }

    set edges [figures::read_edges $wave]
    set read [lmap edge $edges value [figures::sampled $wave vout $edges] {
        list [expr {$edge * 1e6}] $value
    }]

    set figure [figure "CORBI start-up and overload, [file tail $dir] (extracted core)" \
        "time (us)" "vout (V)" {0 30} {0 1.2}]
    dict set figure legend_at bottom
    line figure $band #b8c8e0 "vout, continuous"
    line figure $read #1f5fa8 "vout at the read edge"
    event figure 2 "supply ramp ends"
    event figure 14 "vin to vdd"
    event figure 16 "vin released" 1
    write $figure $out
}

proc plot::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: plot.tcl response|thd|startup OUT.svg RUN_DIR..."
    }
    set arguments [lassign $arguments kind out]
    switch -- $kind {
        response { response $out $arguments }
        thd { thd $out [lindex $arguments 0] }
        startup { startup $out [lindex $arguments 0] }
        default { error "unknown plot $kind" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr "plot: $message"
        exit 1
    }
}
