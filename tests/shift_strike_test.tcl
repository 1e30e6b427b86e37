# Voter strike shifted into the next bit

source [file join $root seu strike.tcl]

# Write a two-bit deck: bit 1 holds the bit, bit 2 the other, and a strike
# on bit 1's voter lands just before CK rises and bit 2 captures
proc two_bit_deck {folder bit net direction offset} {
    set schematic [file join $::root build schematic]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set other [expr {1 - $bit}]
    set edge $strike::edge
    set lines [list "* Two-bit voter strike" ".lib $models mos_tt" ".temp 25" ".param vdd=3.3"]
    foreach cell {usg_dicedff_1 usg_vote3_1 usg_ckpair_1} {
        lappend lines ".include [file join $schematic $cell.spice]"
    }

    # Clock, data and the two bits
    lappend lines "Vsupply VDD 0 3.3" \
        "Vclock CK 0 PWL(0 0 [expr {$edge - 0.1e-9}] 0 [expr {$edge + 0.1e-9}] 3.3)" \
        "Vdata D 0 [expr {$bit * 3.3}]" \
        "xclock CK CKA CKB VDD 0 usg_ckpair_1" \
        "xflop1 D CKA CKB QA1 QB1 QC1 VDD 0 usg_dicedff_1" \
        "xvoter1 QA1 QB1 QC1 Y1 VDD 0 usg_vote3_1" \
        "xflop2 Y1 CKA CKB QA2 QB2 QC2 VDD 0 usg_dicedff_1" \
        "xvoter2 QA2 QB2 QC2 Y2 VDD 0 usg_vote3_1" \
        "Cload_a CKA 0 110f" "Cload_b CKB 0 110f" "Cload_y Y2 0 15f"

    # Strike, in the direction of the diffusion that collects it
    set current [expr {($direction eq "down" ? 1.0 : -1.0) * [strike::peak_current $strike::reference_charge]}]
    lappend lines [strike::pulse Istrike $net $current [expr {$edge - $offset}]]

    # Start from the stored bits
    set ic {}
    foreach flop {xflop1 xflop2} value [list $bit $other] {
        foreach node {x0 x1 x2 x3 y0 y1 y2 y3} index {0 1 2 3 0 1 2 3} {
            lappend ic "v($flop.$node)=[expr {(($index % 2 == 0) ? $value : 1 - $value) * 3.3}]"
        }
    }
    lappend lines ".ic [join $ic]" ".tran 50p 7n" \
        ".meas tran bit2 find v(xflop2.y0) at=6.9n" ".end"
    set path [file join $folder shift.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Tell whether bit 2 ends holding bit 1's value
proc second_bit_right {bit net direction offset} {
    set folder [file join /tmp usg_shift_[pid]]
    file mkdir $folder
    two_bit_deck $folder $bit $net $direction $offset
    set output [bench::run_ngspice $folder shift.sp shift.log]
    set level [dict get [bench::parse_measures $output {bit2}] bit2]
    file delete -force $folder
    expr {($level > 1.65) == $bit}
}

# Without a strike bit 2 takes bit 1's value
test shift.no_strike {
    list [second_bit_right 1 xvoter1.minority up 20e-9] [second_bit_right 0 xvoter1.minority down 20e-9]
} {1 1}

# Strikes on bit 1's voter just before the closing edge arrive too late
foreach bit {1 0} direction {down up} {
    test shift.voter_$bit.0.1ns [list second_bit_right $bit Y1 $direction 0.1e-9] 1
}

# Earlier strikes on bit 1's voter across the closing edge. The voter is
# unhardened and its transient reaches all four input lines of bit 2, so
# these stay listed misses until each master input line gets a filter longer
# than the transient (second review, case 1).
foreach bit {1 0} direction {down up} {
    foreach offset {0.5e-9 0.3e-9} {
        test_miss shift.voter_$bit.[format %.1f [expr {$offset * 1e9}]]ns \
            [list second_bit_right $bit Y1 $direction $offset] 1 \
            "a strike on bit 1's voter output is captured by bit 2"
    }
}
