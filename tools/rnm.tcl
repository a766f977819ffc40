# command benches of the model: block runs of ota and clkgen at the corner and the extracted core,
# the model's parameters from them, the model in Icarus on the filter bench's record and, for the
# model bench, the whole filter on transistors on a short record beside it
# usage: tclsh tools/rnm.tcl rnm|model

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval rnm {
    # estimated wire loads that circuit/corbi.spice adds outside the extracted core
    variable outside_wire {v1 15e-15 vout 15e-15}

    # the adc's sampling capacitor in benches/fixture.spice
    variable adc_size 22

    # OTAs measured at once, one for each phase load
    variable loads {1_int 1_hold 2_int 2_hold}

    # the model bench's CPU time is summed over this many repeats of its short record,
    # because one record takes about as long as the timer's resolution
    variable repeats 20
}

proc rnm::env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc rnm::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

# one ngspice run in the bench's folder; returns its log and CPU time
proc rnm::ngspice {deck} {
    set log [file rootname $deck].log
    set status [catch {exec /usr/bin/time -f "cpu_seconds %U %S" ngspice -b $deck -o $log 2>@1} output]
    set text ""
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$status} {
        error "ngspice failed on [file tail $deck]: $output\n[string range $text end-2000 end]"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|timestep too small|aborted} $line]} {
            error "ngspice reported a problem on [file tail $deck]: $line"
        }
    }
    if {![regexp {cpu_seconds (\S+) (\S+)} $output -> user system]} {
        error "no CPU time from ngspice on [file tail $deck]"
    }
    return [list $text [expr {$user + $system}]]
}

proc rnm::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

proc rnm::header {title} {
    set lines [list $title]
    lappend lines ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"
    return $lines
}

proc rnm::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    puts $channel ".end"
    close $channel
}

# unit and adc capacitors, and the OTA input capacitance with the output held at vcm.
# The input pin sees the pair's gate to its tail and to the mirror diode; in the integrator the
# other input is the virtual ground, whose drain node moves little, so this stands for both.
proc rnm::capacitors {} {
    variable adc_size
    set lines [header "CORBI rnm: unit and adc capacitors, OTA input capacitance"]
    lappend lines \
        "vunit unit_top 0 dc 0 ac 1" \
        "xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5" \
        "vadc adc_top 0 dc 0 ac 1" \
        "xadc adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=$adc_size l=$adc_size" \
        "vsupply vdd 0 {vdd}" \
        "vcommon vcm 0 {vcm}" \
        "vinput inp 0 dc {vcm} ac 1" \
        "ibias ib 0 {iref}" \
        "xdut inp inn out ib vdd 0 ota" \
        "lservo out inn 1e6" \
        "cservo inn vcm 1" \
        "cload out 0 1p" \
        ".control" \
        "op" \
        "let out_dc = v(out) - v(vcm)" \
        "echo \"out_offset_v = \$&out_dc\"" \
        "ac lin 1 1meg 1meg" \
        "let unit = abs(imag(i(vunit)))/(2*pi*1e6)" \
        "let adc = abs(imag(i(vadc)))/(2*pi*1e6)" \
        "let input = abs(imag(i(vinput)))/(2*pi*1e6)" \
        "echo \"unit_f = \$&unit\"" \
        "echo \"adc_f = \$&adc\"" \
        "echo \"cin_f = \$&input\"" \
        ".endc"
    write capacitors.sp $lines
    set text [lindex [ngspice capacitors.sp] 0]
    if {abs([figure $text out_offset_v]) > 0.02} {
        error "the OTA output sits [figure $text out_offset_v] V from vcm in the capacitance run"
    }
    dict create unit [figure $text unit_f] adc [figure $text adc_f] cin [figure $text cin_f]
}

# open-loop gain of one OTA a phase load, output servoed to vcm as in benches/ota_ac.sp
proc rnm::otas {phase_loads} {
    variable loads
    set lines [header "CORBI rnm: OTA gain and unity-gain frequency in each phase load"]
    lappend lines "vsupply vdd 0 {vdd}" "vcommon vcm 0 {vcm}" "vinput inp 0 dc {vcm} ac 1"
    foreach name $loads {
        lappend lines \
            "ibias_$name ib_$name 0 {iref}" \
            "xota_$name inp inn_$name out_$name ib_$name vdd 0 ota" \
            "lservo_$name out_$name inn_$name 1e6" \
            "cservo_$name inn_$name vcm 1" \
            [format "cload_%s out_%s 0 %.6g" $name $name [dict get $phase_loads $name]]
    }
    lappend lines ".control" "op"
    foreach name $loads {
        lappend lines "let offset_$name = v(out_$name) - v(vcm)" "echo \"offset_$name = \$&offset_$name\""
    }
    lappend lines "ac dec 40 1 10g"
    foreach name $loads {
        lappend lines \
            "let gain_$name = db(v(out_$name)/(v(inp) - v(inn_$name)))" \
            "meas ac dc_$name find gain_$name at=10" \
            "meas ac ugf_$name when gain_$name=0" \
            "echo \"gain_$name = \$&dc_$name\"" \
            "echo \"ugf_$name = \$&ugf_$name\""
    }
    lappend lines ".endc"
    write otas.sp $lines
    set text [lindex [ngspice otas.sp] 0]
    set result [dict create]
    foreach name $loads {
        if {abs([figure $text offset_$name]) > 0.02} {
            error "OTA $name sits [figure $text offset_$name] V from vcm"
        }
        dict set result gain_$name [figure $text gain_$name]
        dict set result ugf_$name [figure $text ugf_$name]
    }
    return $result
}

# the clkgen bench at the corner, with clkgen driving the extracted sc_network; its relative
# includes are taken from the project's root, since the deck runs in the bench's folder
proc rnm::windows {} {
    set channel [open [file join $model::root benches clkgen.sp] r]
    set deck [split [read -nonewline $channel] "\n"]
    close $channel
    set lines [header "CORBI rnm: phase windows from the clkgen bench"]
    foreach line [lrange $deck 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file join $model::root $file]"
        }
        lappend lines $line
    }
    write clkgen.sp $lines
    model::windows [lindex [ngspice clkgen.sp] 0]
}

# block runs at the corner, then the parameter file
proc rnm::parameters {path} {
    variable outside_wire
    set windows [windows]
    set capacitors [capacitors]
    set core [model::core_capacitance [env SIGNOFF_NETLIST] [dict get $capacitors unit]]
    set cin [dict get $capacitors cin]

    # the OTA's input on each virtual ground
    set pairs [dict get $core pairs]
    foreach node {x1 x2} {
        set pair [model::pair vcm $node]
        dict set pairs $pair [expr {[model::lookup $pairs $pair] + $cin}]
    }
    set params [dict merge [model::capacitance_params $pairs] $windows]

    set phase_loads [model::phase_loads $pairs $outside_wire [dict get $capacitors adc]]
    set otas [otas $phase_loads]
    foreach name {1_int 1_hold 2_int 2_hold} {
        lassign [split $name _] ota phase
        dict set params gain${ota}_${phase}_db [dict get $otas gain_$name]
        dict set params ugf${ota}_${phase}_hz [dict get $otas ugf_$name]
    }

    model::write_params $path $params \
        [list "from block runs of ota and clkgen and the extracted biquad_core at [env SIGNOFF_CORNER]"]

    emit phase1_ns [expr {1e9 * [dict get $windows phase1_s]}]
    emit phase2_ns [expr {1e9 * [dict get $windows phase2_s]}]
    emit unit_ff [expr {1e15 * [dict get $capacitors unit]}]
    emit cin_ff [expr {1e15 * $cin}]
    foreach array {ca cb k1 k2 k4 k5 k6} {
        emit units_$array [dict get $core units $array]
        emit ${array}_ff [expr {1e15 * [dict get $core arrays $array]}]
    }
    foreach pair {{vcm x1} {vcm x2} {vcm right14} {vcm right56}} {
        emit [string range [model::pair_name $pair] 0 end-2]_ff [expr {1e15 * [model::lookup $pairs $pair]}]
    }
    foreach name {1_int 1_hold 2_int 2_hold} {
        lassign [split $name _] ota phase
        emit load${ota}_${phase}_pf [expr {1e12 * [dict get $phase_loads $name]}]
        emit gain${ota}_${phase}_db [dict get $params gain${ota}_${phase}_db]
        emit ugf${ota}_${phase}_mhz [expr {1e-6 * [dict get $params ugf${ota}_${phase}_hz]}]
    }
    emit k6_ratio [expr {[dict get $core arrays k6] / [dict get $core arrays cb]}]
    emit k6_held_ratio [model::k6_held $pairs]
    return $params
}

# the whole filter on transistors, the filter bench's circuit with the short record's tones in series
proc rnm::transistors {} {
    set lines [header "CORBI model: the short record's tones read where clk starts to rise"]
    # the drawn core, with its wiring, comes extracted from the netlist
    foreach file {benches/fixture.spice circuit/corbi.spice circuit/testctl_ties.spice} {
        lappend lines ".include [file join $model::root $file]"
    }
    lappend lines "vdd vdd 0 {vdd}"
    set count [llength $model::short_tones]
    for {set index 1} {$index <= $count} {incr index} {
        lassign [lindex $model::short_tones [expr {$index - 1}]] frequency amplitude
        set from [expr {$index == 1 ? "source" : "tone$index"}]
        if {$index == $count} {
            lappend lines "vtone$index $from 0 sin({vcm} $amplitude $frequency)"
        } else {
            lappend lines "vtone$index $from tone[expr {$index + 1}] sin(0 $amplitude $frequency)"
        }
    }
    lappend lines \
        "rin source vin 1k" \
        "vrst rst_n 0 {vdd}" \
        "vtm0 tm0 0 0" \
        "vtm1 tm1 0 0" \
        "ven en 0 {vdd}" \
        "xdut vin vout vcm iref clk rst_n tm0 tm1 en pad vdd 0 corbi" \
        "xsurround vcm iref clk vout pad vdd 0 surround" \
        ".option method=gear" \
        ".control" \
        "save v(clk) v(vout) v(source)" \
        "tran 0.5n $model::short_stop 0 2n" \
        "wrdata whole.txt v(clk) v(vout) v(source)" \
        ".endc"
    write whole.sp $lines
    lassign [ngspice whole.sp] text cpu
    return [list [model::short_figures whole.txt] $cpu]
}

proc rnm::main {bench} {
    variable repeats
    if {$bench ni {rnm model}} {
        error "usage: rnm.tcl rnm|model"
    }
    cd [env SIGNOFF_DIR]
    set vcm [env SIGNOFF_VCM]

    parameters model.params
    set compiled [model::compile .]

    set cpu [model::run $compiled model.params $model::filter_tones $model::filter_stop filter.txt 2.5 $vcm]
    dict for {name value} [model::filter_figures filter.txt] {
        emit $name $value
    }
    emit model_cpu_s $cpu
    if {$bench eq "rnm"} {
        return
    }

    set model_cpu 0.0
    for {set run 0} {$run < $repeats} {incr run} {
        set model_cpu [expr {$model_cpu + [model::run $compiled model.params $model::short_tones \
            $model::short_stop short.txt 2.5 $vcm]}]
    }
    set model_cpu [expr {$model_cpu / $repeats}]
    set model_gains [model::short_figures short.txt]
    lassign [transistors] transistor_gains transistor_cpu

    # error_db, the 500 kHz gap, is the figure of the model agreement row
    foreach name $model::short_names {
        set tone [string range $name 5 end-3]
        set model_gain [dict get $model_gains $name]
        set transistor_gain [dict get $transistor_gains $name]
        emit model_$name $model_gain
        emit transistor_$name $transistor_gain
        emit [expr {$tone eq "500k" ? "error_db" : "error_${tone}_db"}] \
            [model::agreement $model_gain $transistor_gain]
    }
    emit model_short_cpu_s $model_cpu
    emit transistor_cpu_s $transistor_cpu
    if {$model_cpu <= 0} {
        error "the model's CPU time on the short record reads zero"
    }
    emit speedup [expr {$transistor_cpu / $model_cpu}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [catch {rnm::main [lindex $argv 0]} message]} {
        if {[llength $argv] != 1} {
            set message "usage: rnm.tcl rnm|model"
        }
        puts stderr "rnm: $message"
        exit 1
    }
}
