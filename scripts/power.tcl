# Command bench power: the analog power at the corner, split by block.

source [file join [file dirname [info script]] deck_bench.tcl]

namespace eval power {
    # Each core transistor with one end on vdda gets that end moved onto the
    # supply of the block that its other end names. The order is the order
    # of the extra ports of core_split.
    variable rules {
        vco_bias      {^xvi_ ^vb[pn]$}
        ring          {^xstage[0-9]+_ ^ring[0-9]+$}
        phase_buffers {^xbuffer[0-9]+_ ^ph[0-9]+$}
        clock_buffers {^xclock_buffer[0-9]+_ ^fb_clk[0-9]+$}
        nopg          {^xnopg[0-9]+_ ^phi[12]b?_[0-9]+$}
        switches      {^xswitch[0-9]+_ ^top[ab]_[0-9]+$}
    }
    variable transistors {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable capacitors {cap_cmim}
    variable supply vdda
    variable tolerance 0.005
}

proc power::blocks {} {
    variable rules
    return [dict keys $rules]
}

proc power::supply_net {block} {
    variable supply
    return ${supply}_$block
}

# The block that a net belongs to, or "" where no rule names it.
proc power::block_of {net} {
    variable rules
    set found {}
    dict for {block patterns} $rules {
        foreach pattern $patterns {
            if {[regexp $pattern $net]} {
                lappend found $block
                break
            }
        }
    }
    if {[llength $found] > 1} { error "power: net $net fits blocks [join $found {, }]" }
    return [lindex $found 0]
}

# Lines of subcircuit core, continuations joined, each as {number text}.
proc power::read_core {path} {
    if {![file readable $path]} { error "power: no netlist at $path" }
    set lines {}
    set number 0
    set inside 0
    set done 0
    foreach line [measure::read_raw $path] {
        incr number
        set text [string trim $line]
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+core\s} $text]} {
                set inside 1
                lappend lines [list $number $text]
            }
            continue
        }
        if {[string index $text 0] eq "+"} {
            lset lines end 1 "[lindex $lines end 1] [string range $text 1 end]"
            continue
        }
        lappend lines [list $number $text]
        if {[regexp -nocase {^\.ends\M} $text]} {
            set done 1
            break
        }
    }
    if {!$inside} { error "power: $path holds no subcircuit core" }
    if {!$done} { error "power: subcircuit core in $path has no .ends" }
    return $lines
}

# An X line as {name nodes model parameters}; the model is the last word
# without '=', and every word after it must be a parameter.
proc power::instance {text} {
    set words [regexp -all -inline {\S+} $text]
    set name [lindex $words 0]
    set plain {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } elseif {[llength $parameters]} {
            return {}
        } else {
            lappend plain $word
        }
    }
    if {[llength $plain] < 2} { return {} }
    return [list $name [lrange $plain 0 end-1] [lindex $plain end] $parameters]
}

# The core's lines with every vdda end of a transistor moved onto its
# block's supply, as subcircuit core_split with one port more per block.
# Returns {lines counts}; counts holds the transistors moved per block.
proc power::split {lines} {
    variable transistors
    variable capacitors
    variable supply
    set counts [dict create]
    foreach block [power::blocks] { dict set counts $block 0 }
    set result {}
    foreach entry $lines {
        lassign $entry number text
        set where "line $number"
        set first [string tolower [string index $text 0]]

        if {$text eq "" || $first eq "*"} {
            lappend result $text
            continue
        }

        # ports
        if {[regexp -nocase {^\.subckt\s+core\s+(.*)$} $text -> ports]} {
            set ports [regexp -all -inline {\S+} $ports]
            if {$supply ni $ports} { error "power: core has no port $supply" }
            set extra [lmap block [power::blocks] { power::supply_net $block }]
            lappend result [join [list .subckt core_split {*}$ports {*}$extra]]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $text]} {
            lappend result ".ends core_split"
            continue
        }

        # parasitic capacitors stay where they are
        if {$first eq "c"} {
            if {[llength [regexp -all -inline {\S+} $text]] != 4} {
                error "power: $where can't be read: $text"
            }
            lappend result $text
            continue
        }
        if {$first ne "x"} { error "power: $where can't be read: $text" }
        set device [power::instance $text]
        if {![llength $device]} { error "power: $where can't be read: $text" }
        lassign $device name nodes model parameters
        if {$model in $capacitors} {
            if {[llength $nodes] != 2} { error "power: $where can't be read: $text" }
            lappend result $text
            continue
        }
        if {$model ni $transistors || [llength $nodes] != 4} {
            error "power: $where can't be read: $text"
        }

        # transistors: drain or source on vdda
        lassign $nodes drain gate source bulk
        if {($drain eq $supply) == ($source eq $supply)} {
            # neither end on vdda, or both, where no channel current flows
            lappend result $text
            continue
        }
        set end [expr {$drain eq $supply ? 0 : 2}]
        set other [expr {$drain eq $supply ? $source : $drain}]
        set block [power::block_of $other]
        if {$block eq ""} {
            error "power: $where, transistor $name between vdda and $other fits no block"
        }
        lset nodes $end [power::supply_net $block]
        dict incr counts $block
        lappend result [join [list $name {*}$nodes $model {*}$parameters]]
    }
    return [list $result $counts]
}

proc power::write_split {netlist target} {
    lassign [power::split [power::read_core $netlist]] lines counts
    set file [open $target w]
    puts $file "* core with its vdda split by block"
    puts $file [join $lines \n]
    close $file
    return $counts
}

# The deck's core instance must end on the block supplies in port order.
proc power::check_instance {deck} {
    set lines [lsearch -all -inline -regexp [measure::read_raw $deck] {^xcore\s}]
    if {[llength $lines] != 1} { error "power: $deck needs exactly one xcore line" }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [lmap block [power::blocks] { power::supply_net $block }]
    set count [llength $expected]
    if {[lindex $words end] ne "core_split"
        || [lrange $words end-$count end-1] ne $expected} {
        error "power: the xcore line of $deck must end with $expected core_split"
    }
}

# Power of each part in uW. The bench's 0 V sources read positive while
# they feed a block; vdda and the rail source read negative while they
# deliver, as ngspice reports them.
proc power::parts {values} {
    set vdd [measure::value $values vdd]
    set parts [list reference [expr {1e6 * $vdd * [measure::value $values i_reference]}]]
    lappend parts bias [expr {1e6 * $vdd * [measure::value $values i_bias]}]
    lappend parts integrator [expr {1e6 * $vdd * [measure::value $values i_integrator]}]
    foreach block [power::blocks] {
        lappend parts $block [expr {1e6 * $vdd * [measure::value $values i_$block]}]
    }
    lappend parts core_rest [expr {1e6 * $vdd * [measure::value $values i_core]}]
    lappend parts rail [expr {-1e6 * [measure::value $values v_rail] * [measure::value $values i_rail]}]
    return $parts
}

# Total as the wake bench forms it, from the supply and the rail source.
proc power::total {values {suffix ""}} {
    set supply [expr {-[measure::value $values vdd] * [measure::value $values i_total$suffix]}]
    set rail [expr {-[measure::value $values v_rail] * [measure::value $values i_rail$suffix]}]
    return [expr {1e6 * ($supply + $rail)}]
}

proc power::check_sum {parts total} {
    variable tolerance
    set sum 0.0
    foreach {name value} $parts { set sum [expr {$sum + $value}] }
    if {$total <= 0} { error "power: the total is not positive" }
    if {abs($sum - $total) > $tolerance * $total} {
        error [format "power: the parts add up to %.2f uW against a total of %.2f uW" $sum $total]
    }
    return $sum
}

proc power::report {values} {
    set parts [power::parts $values]
    set total [power::total $values]
    set sum [power::check_sum $parts $total]
    set lines {}
    foreach {name value} $parts { lappend lines [format "%s_uw = %.2f" $name $value] }
    lappend lines [format "parts_uw = %.2f" $sum]
    lappend lines [format "total_uw = %.2f" $total]
    lappend lines [format "window_total_uw = %.2f" [power::total $values _window]]
    lappend lines [format "ring_mhz = %.3f" [power::ring_mhz $values]]
    return $lines
}

# Ring frequency over the averaging window, which runs from one rising edge
# of ph0 (t_first) to a later one (t_last); t_second is the edge after t_first.
proc power::ring_mhz {values} {
    set first [measure::value $values t_first]
    set period [expr {[measure::value $values t_second] - $first}]
    set span [expr {[measure::value $values t_last] - $first}]
    if {$period <= 0 || $span < $period} { error "power: the window holds no whole ring period" }
    set periods [expr {round($span / $period)}]
    if {abs($span / $period - $periods) > 0.2} {
        error "power: the window is not a whole number of ring periods"
    }
    return [expr {1e-6 * $periods / $span}]
}

proc power::main {deck} {
    global env
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    power::check_instance [file join $root $deck]
    set counts [power::write_split $env(SIGNOFF_NETLIST) [file join $folder core_split.spice]]
    puts "note: core transistors moved off vdda: [join [lmap {block count} $counts {list $block $count}] {, }]"

    set run [file join $folder run.sp]
    inl_bench::write_deck [file join $root $deck] $run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    cd $folder
    set seconds [inl_bench::simulate $folder $run run.log $deck_bench::retries]
    puts [format "cpu_s = %.1f" $seconds]
    puts [join [power::report [measure::read_values power_values.txt]] \n]
    cd $root
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set deck benches/power.sp
    if {[llength $argv] == 1} {
        set deck [lindex $argv 0]
    } elseif {[llength $argv]} {
        puts stderr "usage: tclsh power.tcl ?DECK?"
        exit 2
    }
    if {[catch {power::main $deck} message]} {
        puts stderr $message
        exit 1
    }
}
