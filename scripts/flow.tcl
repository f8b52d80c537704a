# Command bench flow: the phase counter through the stock flow, then its figures.
# usage: tclsh flow.tcl ?WORK_FOLDER?

source [file join [file dirname [info script]] measure.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
    variable threads 2
    # our STA against the flow's own worst setup slack, ns
    variable agreement 0.02
}

proc flow::number {text} {
    return [regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]
}

# Violations in the detailed router's DRC report. An empty report is a clean route.
proc flow::route_violations {path} {
    if {![file exists $path]} { error "flow: no DRC report $path" }
    set count 0
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {!$count || ![regexp {^\s+(srcs:|bbox = |comment:)} $line]} {
            error "flow: bad line in $path: $line"
        }
    }
    return $count
}

# Total power in W of each corner, from the report_power part of the final report.
proc flow::corner_powers {path} {
    if {![file exists $path]} { error "flow: no final report $path" }
    set powers [dict create]
    set inside 0
    set corner ""
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^finish report_power$} $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[string match =====* $line]} break
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            if {[dict exists $powers $corner]} { error "flow: corner $corner twice in $path" }
            continue
        }
        if {[string match Total* $line]} {
            set total [lindex $line 4]
            if {$corner eq "" || [llength $line] != 6 || ![flow::number $total]} {
                error "flow: bad power line in $path: $line"
            }
            dict set powers $corner $total
            set corner ""
        }
    }
    return $powers
}

# The larger total of the given corners, in uW.
proc flow::power_uw {powers corners} {
    set worst ""
    foreach corner $corners {
        if {![dict exists $powers $corner]} { error "flow: no power at corner $corner" }
        set watts [dict get $powers $corner]
        if {$worst eq "" || $watts > $worst} { set worst $watts }
    }
    return [expr {1e6 * $worst}]
}

# Setup and hold slack (max, min) from report_worst_slack, each printed once.
proc flow::worst_slacks {text source} {
    set slacks [dict create]
    foreach line [split $text \n] {
        if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> kind value]} continue
        if {![flow::number $value]} { error "flow: bad slack in $source: $line" }
        if {[dict exists $slacks $kind]} { error "flow: $kind slack twice in $source" }
        dict set slacks $kind $value
    }
    foreach kind {max min} {
        if {![dict exists $slacks $kind]} { error "flow: no $kind slack in $source" }
    }
    return $slacks
}

# The least setup slack over the corners of a dict corner -> {max .. min ..}.
proc flow::worst_setup {slacks} {
    set worst ""
    dict for {corner slack} $slacks {
        set value [dict get $slack max]
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    if {$worst eq ""} { error "flow: no corner to take the setup slack from" }
    return $worst
}

# The setup slack that the flow's own final report gives over both corners.
proc flow::final_setup_slack {path} {
    if {![file exists $path]} { error "flow: no final report $path" }
    set text [measure::read_text $path]
    if {[regexp -all -line {^worst slack max } $text] != 1
        || ![regexp -line {^worst slack max (\S+)$} $text -> value] || ![flow::number $value]} {
        error "flow: no single setup slack in $path"
    }
    return $value
}

proc flow::make {work arguments log} {
    variable root
    variable threads
    global env
    set env(TMPDIR) /tmp
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
                     DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$threads]
    if {[catch {exec {*}$command {*}$arguments >& $log}]} {
        error "flow: make $arguments failed; see $log"
    }
}

# A platform variable as the flow's makefile sets it.
proc flow::setting {work name} {
    set log [file join $work print_$name.log]
    flow::make $work [list print-$name] $log
    if {![regexp -line "^$name: (.*)\$" [measure::read_text $log] -> value]
        || [llength $value] == 0} {
        error "flow: the flow gives no $name"
    }
    return $value
}

proc flow::sta {work results corner} {
    variable root
    variable threads
    global env
    set env(STA_ODB) [file join $results 6_final.odb]
    set env(STA_SPEF) [file join $results 6_final.spef]
    set env(STA_SDC) [file join $root flow phase_counter.sdc]
    set env(STA_LIBERTY) [flow::setting $work [string toupper $corner]_LIB_FILES]
    foreach name {STA_ODB STA_SPEF} {
        if {![file exists $env($name)]} { error "flow: the flow wrote no $env($name)" }
    }
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads $threads \
                    [file join $root scripts flow_sta.tcl] >& $log}]} {
        error "flow: the timing run at corner $corner failed; see $log"
    }
    return [flow::worst_slacks [measure::read_text $log] $log]
}

proc flow::main {work} {
    variable corners
    variable agreement
    file mkdir $work
    set work [file normalize $work]

    # ORFS's clean_all only removes its own four folders in WORK_HOME.
    flow::make $work clean_all [file join $work clean.log]
    flow::make $work {} [file join $work flow.log]

    set design ihp-sg13g2/phase_counter/base
    set reports [file join $work reports $design]
    set results [file join $work results $design]
    set violations [flow::route_violations [file join $reports 5_route_drc.rpt]]
    set power [flow::power_uw [flow::corner_powers [file join $reports 6_finish.rpt]] $corners]

    foreach corner $corners {
        dict set slacks $corner [flow::sta $work $results $corner]
    }
    set flow_setup [flow::final_setup_slack [file join $reports 6_finish.rpt]]
    set our_setup [flow::worst_setup $slacks]
    if {abs($our_setup - $flow_setup) > $agreement} {
        error "flow: worst setup slack $our_setup ns against the flow's $flow_setup ns"
    }

    puts "route_violations = $violations"
    foreach corner $corners {
        puts "setup_slack_${corner}_ns = [dict get $slacks $corner max]"
    }
    foreach corner $corners {
        puts "hold_slack_${corner}_ns = [dict get $slacks $corner min]"
    }
    puts [format "power_uw = %.1f" $power]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh flow.tcl ?WORK_FOLDER?"
        exit 2
    }
    if {[llength $argv]} {
        set work [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $flow::root build flow run]
    }
    if {[catch {flow::main $work} message]} {
        puts stderr $message
        exit 1
    }
}
