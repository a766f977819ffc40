# long records on the model: frequency response, image response near the clock, and a spectrum
# usage: tclsh tools/model_records.tcl CORNER PARAMS RUN
# RUN names the rnm run that wrote PARAMS; results go to build/model and doc/tables/model_CORNER.rst

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval records {
    variable fs 8e6

    # 800 read samples after 5 us: 100 us, so every tone sits on a 10 kHz bin
    variable count 800
    variable start 5e-6

    # 4096 read samples for the spectrum: 512 us
    variable spectrum_count 4096

    # each tone of a sweep is small, the model being linear
    variable amplitude 0.01
}

# tones on distinct bins, about logarithmic from low to high
proc records::bins {low high points} {
    variable fs
    variable count
    set result {}
    for {set index 0} {$index < $points} {incr index} {
        set frequency [expr {$low * ($high / $low) ** (double($index) / ($points - 1))}]
        set bin [expr {int(round($frequency * $count / $fs))}]
        if {$bin < 1 || 2 * $bin >= $count} continue
        if {$bin ni $result} {
            lappend result $bin
        }
    }
    return $result
}

proc records::stop {count} {
    variable start
    variable fs
    expr {$start + ($count + 1.6) / $fs}
}

# one run with every tone at once, each read at its own bin
proc records::sweep {compiled params name tones bins} {
    variable start
    variable count
    variable fs
    set table [file join $::records::folder $name.txt]
    model::run $compiled $params $tones [stop $count] $table 2.5
    set stop [expr {$start + $count / $fs}]
    return [model::tone_gains $table $start $stop $count $bins]
}

# amplitude of every bin from 1 to just under nyquist, as bin level pairs
proc records::spectrum {samples} {
    set result {}
    for {set bin 1} {2 * $bin < [llength $samples]} {incr bin} {
        lappend result $bin [waveform::amplitude $samples $bin]
    }
    return $result
}

# levels in dB relative to the carrier's bin; an empty bin reads -400 dB
proc records::relative {levels carrier_bin} {
    if {![dict exists $levels $carrier_bin] || [dict get $levels $carrier_bin] <= 0} {
        error "the carrier at bin $carrier_bin is missing or zero"
    }
    set carrier [dict get $levels $carrier_bin]
    set result {}
    dict for {bin level} $levels {
        lappend result $bin [expr {$level > 0 ? 20 * log10($level / $carrier) : -400.0}]
    }
    return $result
}

# the highest bin outside the skipped ones, as {bin dB}
proc records::largest_other {relative skip} {
    set best {}
    dict for {bin dbc} $relative {
        if {$bin in $skip} continue
        if {$best eq {} || $dbc > [lindex $best 1]} {
            set best [list $bin $dbc]
        }
    }
    if {$best eq {}} {
        error "no bin outside the tones"
    }
    return $best
}

proc records::main {corner params run} {
    variable fs
    variable count
    variable start
    variable spectrum_count
    variable amplitude
    variable folder [file join $model::root build model]
    file mkdir $folder
    model::read_params $params
    set compiled [model::compile $folder]

    # frequency response, 10 kHz to just under 4 MHz
    set bins [bins 10e3 3.99e6 40]
    set tones [lmap bin $bins {list [expr {$bin * $fs / $count}] $amplitude}]
    set gains [sweep $compiled $params response_$corner $tones $bins]
    set channel [open [file join $folder response_$corner.txt] w]
    foreach bin $bins gain $gains {
        puts $channel [format "%.6g %.6f" [expr {$bin * $fs / $count}] [waveform::db $gain]]
    }
    close $channel
    set response [dict create]
    foreach bin $bins gain $gains {
        dict set response $bin [waveform::db $gain]
    }

    # image response: inputs at fs - f and fs + f land on bin f
    set image_bins [bins 10e3 1e6 12]
    foreach side {below above} sign {-1 1} {
        set tones [lmap bin $image_bins {list [expr {$fs + $sign * $bin * $fs / $count}] $amplitude}]
        set image($side) [sweep $compiled $params image_${side}_$corner $tones $image_bins]
    }
    set passband [sweep $compiled $params image_pass_$corner \
        [lmap bin $image_bins {list [expr {$bin * $fs / $count}] $amplitude}] $image_bins]

    # spectrum: 100 kHz at 0.3 V with the 2 MHz adjacent channel at 0.1 V, each on its nearest bin
    set tone_bin [expr {int(round(100e3 * $spectrum_count / $fs))}]
    set adjacent_bin [expr {int(round(2e6 * $spectrum_count / $fs))}]
    set table [file join $folder spectrum_$corner.txt]
    model::run $compiled $params [list [list [expr {$tone_bin * $fs / $spectrum_count}] 0.3] \
        [list [expr {$adjacent_bin * $fs / $spectrum_count}] 0.1]] [stop $spectrum_count] $table 2.5
    set wave [waveform::read_columns $table {phase vout source}]
    set edges [waveform::window_edges [figures::read_edges $wave] $start \
        [expr {$start + $spectrum_count / $fs}] $spectrum_count]
    set out [figures::sampled $wave vout $edges]
    set mean [waveform::mean $out]
    set out [lmap value $out {expr {$value - $mean}}]
    set levels [spectrum $out]
    set channel [open [file join $folder spectrum_bins_$corner.txt] w]
    foreach {bin dbc} [relative $levels $tone_bin] {
        puts $channel [format "%.6g %.3f" [expr {$bin * $fs / $spectrum_count}] $dbc]
    }
    close $channel
    set adjacent_dbc [dict get [relative $levels $tone_bin] $adjacent_bin]
    lassign [largest_other [relative $levels $tone_bin] [list $tone_bin $adjacent_bin]] spur_bin spur_dbc

    # table
    set lines {}
    set title "Model records at $corner"
    lappend lines $title [string repeat = [string length $title]] ""
    lappend lines "Made by tools/model_records.tcl, which \`\`make model-records CORNER=$corner\`\` calls, on" \
        "the real-number model with the parameters of $run." \
        "Gains are of vout read at the read edge over vin." ""
    lappend lines "Frequency response" "------------------" ""
    lappend lines "The whole sweep, $count read samples a run, is in build/model/response_$corner.txt." ""
    lappend lines "========== =========" "f (kHz)    gain (dB)" "========== ========="
    foreach frequency {10e3 50e3 100e3 200e3 300e3 400e3 500e3 600e3 800e3 1e6 1.5e6 2e6 3e6 3.99e6} {
        set bin [expr {int(round($frequency * $count / $fs))}]
        if {![dict exists $response $bin]} {
            set gain [waveform::db [lindex [sweep $compiled $params point_$corner \
                [list [list [expr {$bin * $fs / $count}] $amplitude]] [list $bin]] 0]]
            dict set response $bin $gain
        }
        lappend lines [format "%-10g %9.3f" [expr {$bin * $fs / $count / 1e3}] [dict get $response $bin]]
    }
    lappend lines "========== =========" ""
    lappend lines "Image response" "--------------" ""
    lappend lines "Inputs at 8 MHz - f and 8 MHz + f are read as their alias at f, beside the gain at f." ""
    lappend lines "========== =============== =============== ==========" \
        "f (kHz)    8 MHz - f (dB)  8 MHz + f (dB)  f (dB)" \
        "========== =============== =============== =========="
    foreach bin $image_bins below $image(below) above $image(above) pass $passband {
        lappend lines [format "%-10g %15.3f %15.3f %10.3f" [expr {$bin * $fs / $count / 1e3}] \
            [waveform::db $below] [waveform::db $above] [waveform::db $pass]]
    }
    lappend lines "========== =============== =============== ==========" ""
    lappend lines "Spectrum" "--------" ""
    lappend lines "$spectrum_count read samples with 0.3 V at [format %.2f [expr {$tone_bin * $fs / $spectrum_count / 1e3}]] kHz and 0.1 V at" \
        "[format %.2f [expr {$adjacent_bin * $fs / $spectrum_count / 1e6}]] MHz on vin, no window (both tones are coherent). Every bin is in" \
        "build/model/spectrum_bins_$corner.txt." ""
    lappend lines "======================================== =========" "figure                                   dBc" \
        "======================================== ========="
    lappend lines [format "%-40s %9.2f" "2 MHz tone" $adjacent_dbc]
    lappend lines [format "%-40s %9.2f" [format "largest other bin (%.1f kHz)" [expr {$spur_bin * $fs / $spectrum_count / 1e3}]] $spur_dbc]
    lappend lines "======================================== =========" ""
    set path [file join $model::root doc tables model_$corner.rst]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    puts [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: model_records.tcl CORNER PARAMS RUN"
        exit 1
    }
    if {[catch {records::main {*}$argv} message]} {
        lassign $argv corner params run
        set title "Model records at $corner"
        set channel [open [file join $model::root doc tables model_$corner.rst] w]
        puts $channel "$title\n[string repeat = [string length $title]]\n"
        puts $channel "\`\`make model-records CORNER=$corner\`\` failed with the parameters of $run:\n"
        puts $channel "    [join [split $message "\n"] "\n    "]"
        close $channel
        puts stderr "model_records: $message"
        exit 1
    }
}
