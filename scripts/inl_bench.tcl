# Command bench inl: the closed loop, then the same core open loop at the
# closed loop's vctrl levels, then the static transfer figures. Arguments
# name other decks; an open-loop deck of "-" leaves the open loop out.

source [file join [file dirname [info script]] inl.tcl]
source [file join [file dirname [info script]] crossings.tcl]

namespace eval inl_bench {
    # the open ring at the closed loop's mean vctrl runs up to 10 % slower
    variable open_slowdown 1.2
    # 40 ns after the 20 ns ramp the ring is within 0.25 % of its frequency
    variable open_first 150e-9
    variable open_settle 60e-9
    # Each open level is timed from the first rising edge of any phase after
    # its settling, to the next rising edge of that phase: at most 1/15 of a
    # period, then one period.
    variable open_span 1.15
}

# A deck from a committed bench, with the corner's header and netlist.
proc inl_bench::write_deck {source target header netlist root} {
    set lines [measure::read_raw $source]
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    set file [open $target w]
    puts $file $title
    puts $file ".include $header"
    puts $file ".include $netlist"
    puts $file [string map [list {$ROOT} $root] $body]
    close $file
}

# CPU seconds from an ngspice log; fails on any failed measure or error.
proc inl_bench::check_log {text name} {
    foreach pattern {{failed!} {out of interval} {Timestep too small} {Error}} {
        if {[string first $pattern $text] >= 0} {
            error "inl: '$pattern' in $name"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "inl: $name has no analysis time"
    }
    return $seconds
}

# A run that stops with "Timestep too small" is run again. The stop comes
# from ngspice's step history, not from the circuit: paused at or shortly
# before the stop and resumed, a run goes on. So the first retry keeps the
# options, pauses the transient 1 ns before the stop and resumes it, which
# costs the time up to the stop and keeps the numerics of the first run.
# After that one option is changed at a time: gmin at ngspice's default of
# 1e-12 S, then looser absolute tolerances, then a tighter truncation
# tolerance (about 1.6 times the CPU). Those are not the same numerics: at
# ss_cold the gmin retry read the INL as 0.43 % where the resumed run read
# 0.38 %, as did a run at reltol 1e-5.
namespace eval inl_bench {
    variable retries {
        resume
        {.option gmin=1e-12}
        {.option abstol=1e-11 vntol=2e-6}
        {.option trtol=1}
    }
    variable pause_before 1e-9
}

# Time in seconds at which a stopped run gave up.
proc inl_bench::stop_time {text} {
    if {![regexp {Timestep too small; time = ([0-9.eE+-]+)} $text -> time]
        || ![string is double -strict $time]} {
        error "inl: no stop time in the log"
    }
    return $time
}

# The deck with its one transient paused shortly before the given time and
# resumed there.
proc inl_bench::paused_deck {lines pause} {
    variable pause_before
    set index [lsearch -all -regexp $lines {^\s*tran\s}]
    if {[llength $index] != 1} { error "inl: the deck needs exactly one tran line to pause" }
    set stop [format "stop when time > %.6e" [expr {$pause - $pause_before}]]
    return [lreplace $lines $index $index $stop [lindex $lines $index] "delete all" resume]
}

proc inl_bench::stopped {text} {
    return [expr {[string first {Timestep too small} $text] >= 0}]
}

proc inl_bench::simulate {folder deck log {options ""}} {
    variable retries
    if {$options eq ""} { set options $retries }
    set path [file join $folder $log]
    catch {exec ngspice -b $deck > $path 2>@1}
    set text [measure::read_text $path]
    set attempt 0
    foreach option $options {
        if {![inl_bench::stopped $text]} break
        incr attempt
        set lines [measure::read_raw $deck]
        if {$option eq "resume"} {
            set lines [inl_bench::paused_deck $lines [inl_bench::stop_time $text]]
            set note "paused 1 ns before the stop and resumed"
        } else {
            set lines [linsert $lines 3 $option]
            set note "run again with $option"
        }
        file rename -force $path [file rootname $path]_stopped$attempt.log
        set retry [file rootname $deck]_retry$attempt.sp
        set file [open $retry w]
        puts $file [join $lines \n]
        close $file
        puts "note: [file tail $deck] stopped with a timestep too small; $note"
        catch {exec ngspice -b $retry > $path 2>@1}
        set text [measure::read_text $path]
    }
    return [inl_bench::check_log $text $log]
}

# Levels and stop time of the open-loop run, from the closed-loop rows.
proc inl_bench::open_stimulus {rows} {
    variable open_slowdown
    variable open_first
    variable open_settle
    variable open_span
    set lines {}
    set start $open_first
    set index 0
    foreach row $rows {
        set vctrl [dict get $row vctrl]
        set f_closed [dict get $row f]
        lappend lines [format ".param vctrl_%d=%.6f" $index $vctrl]
        lappend lines [format ".param start_%d=%.4e" $index $start]
        lappend lines [format ".csparam start_%d=%.4e" $index $start]
        set open_period [expr {$open_slowdown * 1e-6 / $f_closed}]
        set start [expr {$start + $open_span * $open_period + $open_settle}]
        incr index
    }
    lappend lines [format ".csparam stop=%.4e" [expr {$start - $open_settle}]]
    return [join $lines \n]
}

# Level start times in seconds from the open-loop stimulus lines.
proc inl_bench::open_starts {lines} {
    set starts {}
    foreach line $lines {
        if {[regexp {^\.param start_([0-9]+)=(\S+)$} $line -> index value]} {
            if {$index != [llength $starts]} { error "inl: open-loop start_$index out of order" }
            lappend starts $value
        }
    }
    if {![llength $starts]} { error "inl: the open-loop stimulus holds no level start" }
    return $starts
}

# One period of the open ring at each level: from the first rising edge of
# any phase after the level's start to the next rising edge of that phase,
# in the 'first_N = s' and 'last_N = s' lines that inl::open_levels reads.
proc inl_bench::open_periods {events starts} {
    set lines [list "levels = [llength $starts]"]
    set index 0
    foreach start $starts {
        set start_ns [expr {1e9 * $start}]
        set first {}
        set last {}
        foreach event $events {
            lassign $event time bit level
            if {$time <= $start_ns || $level != 1} continue
            if {$first eq ""} {
                lassign [list $time $bit] first phase
            } elseif {$bit == $phase} {
                set last $time
                break
            }
        }
        if {$last eq ""} { error "inl: open level $index has no whole period after its start" }
        lappend lines [format "first_%d = %.6e" $index [expr {1e-9 * $first}]]
        lappend lines [format "last_%d = %.6e" $index [expr {1e-9 * $last}]]
        incr index
    }
    return $lines
}

proc inl_bench::write_open_periods {path events starts} {
    set file [open $path w]
    puts $file [join [inl_bench::open_periods $events $starts] \n]
    close $file
}

proc inl_bench::main {closed_deck open_deck} {
    global env
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    inl_bench::write_deck [file join $root $closed_deck] [file join $folder closed.sp] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    if {$open_deck ne "-"} {
        inl_bench::write_deck [file join $root $open_deck] [file join $folder open.sp] \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    }

    cd $folder
    set closed_cpu [inl_bench::simulate $folder closed.sp closed.log]
    set closed [measure::read_values inl_closed.txt]
    set rows [inl::closed_levels $closed]
    puts [format "cpu_closed_s = %.1f" $closed_cpu]
    if {$open_deck eq "-"} {
        inl::report $rows {}
        return
    }

    set file [open inl_vctrl.spice w]
    puts $file [inl_bench::open_stimulus $rows]
    close $file
    set open_cpu [inl_bench::simulate $folder open.sp open.log]
    puts [format "cpu_open_s = %.1f" $open_cpu]
    set threshold [measure::value [measure::read_values phases_threshold.txt] threshold]
    set phases [crossings::read_wave open_phases.txt 15]
    set events [crossings::events $phases $threshold {14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}]
    set starts [inl_bench::open_starts [measure::read_lines inl_vctrl.spice]]
    inl_bench::write_open_periods inl_open.txt $events $starts
    inl::report $rows [inl::open_levels [measure::read_values inl_open.txt] $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [list benches/inl_closed.sp benches/inl_open.sp] closed_deck open_deck
    if {[llength $argv] == 2} {
        lassign $argv closed_deck open_deck
    } elseif {[llength $argv]} {
        puts stderr "usage: tclsh inl_bench.tcl ?CLOSED_DECK OPEN_DECK|-?"
        exit 2
    }
    if {[catch {inl_bench::main $closed_deck $open_deck} message]} {
        puts stderr $message
        exit 1
    }
}
