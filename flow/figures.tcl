# Times the final layout of the control logic at one Liberty corner and prints its worst
# setup, hold, recovery and removal slack in ns. flow/figures.py runs it once for each corner.
# Inputs, from the environment: FIGURES_LIB (the corner's Liberty), FIGURES_ODB (the final
# database), FIGURES_SPEF (its extracted parasitics) and FIGURES_SDC (the constraints).
# It also lists the layout's cells. Any missing input, or no timed path, stops it with an
# error and a non-zero exit.

foreach name {FIGURES_LIB FIGURES_ODB FIGURES_SPEF FIGURES_SDC} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        error "figures.tcl: $name names no file"
    }
}

read_liberty $::env(FIGURES_LIB)
read_db $::env(FIGURES_ODB)
set ::clock_tree_built 1
read_sdc $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
# The 5% derate, as in the SDC, in case the SDC ever loses it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FIGURES_SPEF)

# Time a latch may still borrow, from the timer's report of that path.
proc borrow_left {path_end} {
    sta::set_report_path_digits 4
    sta::redirect_string_begin
    sta::report_path_end $path_end
    set text [sta::redirect_string_end]
    if {![regexp {max time borrow\s+(-?[0-9.]+)} $text -> most]
        || ![regexp {actual time borrow\s+(-?[0-9.]+)} $text -> used]} {
        error "figures.tcl: no time borrowing in the report of a latch path"
    }
    return [expr {$most - $used}]
}

# WORST SETUP SLACK
# Every endpoint's worst path: setup, recovery, latch, gating, output and bounded paths.
# A latch that borrows has a slack of exactly 0 by the timer's convention; it counts with
# the time it may still borrow, its margin against its closing edge. One that borrows more
# than it may has a negative slack and counts with that.
set ends [find_timing_paths -path_delay max -group_path_count 1000000 -endpoint_path_count 1]
if {[llength $ends] == 0} {
    error "figures.tcl: no timed setup path"
}
set setup ""
set recovery [dict create]
foreach end $ends {
    set slack [sta::time_sta_ui [$end slack]]
    if {[$end check_role] eq "recovery"} {
        dict set recovery [get_full_name [[$end vertex] pin]] $slack
    }
    if {[$end is_latch_check] && $slack == 0.0} {
        set slack [borrow_left $end]
        puts [format "latch borrows: %s, may still borrow %.4f ns" [get_full_name [[$end vertex] pin]] $slack]
    }
    if {$setup eq "" || $slack < $setup} {
        set setup $slack
        set setup_end [get_full_name [[$end vertex] pin]]
    }
}

# WORST HOLD SLACK
# Hold, removal, latch, gating and output hold checks.
set ends [find_timing_paths -path_delay min -group_path_count 1000000 -endpoint_path_count 1]
if {[llength $ends] == 0} {
    error "figures.tcl: no timed hold path"
}
set hold ""
set removal [dict create]
foreach end $ends {
    set slack [sta::time_sta_ui [$end slack]]
    if {[$end check_role] eq "removal"} {
        dict set removal [get_full_name [[$end vertex] pin]] $slack
    }
    if {$hold eq "" || $slack < $hold} {
        set hold $slack
        set hold_end [get_full_name [[$end vertex] pin]]
    }
}

# RECOVERY AND REMOVAL OF THE SYNCHRONISED RESET
# Every asynchronous pin of a register clocked by CLK, gated or not, must carry both checks.
# Only two kinds of pin are exempt: those that the RST_N port drives through buffers alone
# (the reset synchroniser's own flip-flops) and those tied to a constant.
proc buffered_sinks {net} {
    set sinks {}
    set nets [list $net]
    while {[llength $nets] > 0} {
        set net [lindex $nets 0]
        set nets [lrange $nets 1 end]
        foreach pin [get_pins -quiet -of_objects $net -filter "direction==input"] {
            set cell [get_cells -of_objects $pin]
            if {[string match "sg13g2_buf_*" [get_property $cell ref_name]]} {
                lappend nets [get_nets -of_objects [get_pins -of_objects $cell -filter "direction==output"]]
            } else {
                lappend sinks [get_full_name $pin]
            }
        }
    }
    return $sinks
}

set from_reset_port [buffered_sinks [get_nets RST_N]]
set reset_recovery ""
set reset_removal ""
set reset_pins 0
foreach pin [all_registers -clock CLK -async_pins] {
    set name [get_full_name $pin]
    set drivers [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction==output"]
    set tied [expr {[llength $drivers] == 1
        && [string match "sg13g2_tie*" [get_property [get_cells -of_objects $drivers] ref_name]]}]
    if {$name in $from_reset_port || $tied} {
        puts "reset pin exempt: $name"
        continue
    }
    if {![dict exists $recovery $name] || ![dict exists $removal $name]} {
        error "figures.tcl: $name has no recovery or no removal check"
    }
    incr reset_pins
    set slack [dict get $recovery $name]
    if {$reset_recovery eq "" || $slack < $reset_recovery} {
        set reset_recovery $slack
        set recovery_end $name
    }
    set slack [dict get $removal $name]
    if {$reset_removal eq "" || $slack < $reset_removal} {
        set reset_removal $slack
        set removal_end $name
    }
}
if {$reset_pins == 0} {
    error "figures.tcl: no register pin of the synchronised reset"
}

# CELLS OF THE LAYOUT
# Each kind of cell with its count, filler cells aside, for the check that the power
# bench's netlist is this layout's.
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![string match "sg13g2_fill_*" $master]} {
        dict incr counts $master
    }
}
dict for {master count} $counts {
    puts "layout_cells $master $count"
}

puts "worst setup endpoint: $setup_end"
puts "worst hold endpoint: $hold_end"
puts "worst recovery endpoint: $recovery_end, of $reset_pins reset pins"
puts "worst removal endpoint: $removal_end"
puts [format "corner_setup_slack_ns %.4f" $setup]
puts [format "corner_hold_slack_ns %.4f" $hold]
puts [format "corner_recovery_slack_ns %.4f" $reset_recovery]
puts [format "corner_removal_slack_ns %.4f" $reset_removal]
