# Command bench for a plain deck that may stop on a timestep too small: the
# deck with the corner's header and netlist, one retry, then its measurement.
# A deck that writes the counter inputs (phases.txt) gets them replayed into
# the phase counter bank, compiled as REPLAY, before the measurement.
# usage: tclsh deck_bench.tcl DECK POST_SCRIPT ?REPLAY?

source [file join [file dirname [info script]] inl_bench.tcl]
source [file join [file dirname [info script]] crossings.tcl]

# The decks that replay their counter inputs run at ngspice's trtol of 7,
# where they stop now and then on a timestep too small at ibias, at a time
# that moves with any change of the numerics. A stopped deck is run again at
# trtol 5, then with gmin at 1e-12 S, then at trtol 3, and last at trtol 1,
# which costs about twice the CPU of trtol 7.
namespace eval deck_bench {
    variable retries {
        {.option trtol=5}
        {.option gmin=1e-12}
        {.option trtol=3}
        {.option trtol=1}
    }
}

# The bank's own logs land in the run folder; Icarus must report every event.
proc deck_bench::replay {folder vvp} {
    if {![file exists [file join $folder phases.txt]]} {
        error "deck_bench: the deck wrote no phases.txt"
    }
    set count [crossings::main [file join $folder phases.txt] \
                   [file join $folder phases_threshold.txt] [file join $folder crossings.txt]]
    puts "note: $count input crossings replayed into the phase counter bank"
    if {[catch {exec vvp -n $vvp >& [file join $folder replay.log]}]
        || ![regexp {phase_replay: [0-9]+ events} [measure::read_text [file join $folder replay.log]]]} {
        error "deck_bench: the replay failed; see [file join $folder replay.log]"
    }
}

proc deck_bench::main {deck post {replay ""}} {
    global env
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set run [file join $folder run.sp]
    inl_bench::write_deck [file join $root $deck] $run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    cd $folder
    if {$replay eq ""} {
        inl_bench::simulate $folder $run run.log
    } else {
        inl_bench::simulate $folder $run run.log $deck_bench::retries
        deck_bench::replay $folder [file join $root $replay]
    }
    cd $root
    set status [catch {exec tclsh $post $folder 2>@1} output]
    puts $output
    if {$status} { error "deck_bench: $post failed" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh deck_bench.tcl DECK POST_SCRIPT ?REPLAY?"
        exit 2
    }
    if {[catch {deck_bench::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
