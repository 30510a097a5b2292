# GM CELL
# One cutloss_gm, placed twice. Rows come in pairs from the bottom, the first row of each
# pair below its tap rail. Each entry is drawn for both copies, and the entries of a row
# alternate AB and BA between the signal and DAC copies, so that each two entries sit ABBA.
# A device right of the row centre is drawn with source and drain exchanged, so that the
# halves of a copy mirror each other.
#   name  model                        w     l    fingers  drain  gate  source  row
set gm_devices {
    XKp   sky130_fd_pr__nfet_01v8_lvt   1     8    1        SP     CMI   VSS     n1
    XEp   sky130_fd_pr__nfet_01v8_lvt   8     0.5  4        SNP    CMI   VSS     n1
    XEn   sky130_fd_pr__nfet_01v8_lvt   8     0.5  4        SNN    CMI   VSS     n1
    XKn   sky130_fd_pr__nfet_01v8_lvt   1     8    1        SN     CMI   VSS     n1
    XNp   sky130_fd_pr__nfet_01v8_lvt   0.6   20   1        OUTP   INN   SNP     n2
    XNn   sky130_fd_pr__nfet_01v8_lvt   0.6   20   1        OUTN   INP   SNN     n2
    XPp   sky130_fd_pr__pfet_01v8_lvt   2     10   1        OUTP   INN   SP      p1
    XDp   sky130_fd_pr__pfet_01v8_lvt   1     4    1        SP     VSS   VDD     p1
    XDn   sky130_fd_pr__pfet_01v8_lvt   1     4    1        SN     VSS   VDD     p1
    XPn   sky130_fd_pr__pfet_01v8_lvt   2     10   1        OUTN   INP   SN      p1
    XPr   sky130_fd_pr__pfet_01v8_lvt   2     10   1        RO     VSCM  SR      p2
    XDr   sky130_fd_pr__pfet_01v8_lvt   1     4    1        SR     VSS   VDD     p2
    XA3   sky130_fd_pr__pfet_01v8_lvt   1     2    1        MIR    MIR   VDD     p2
    XA4   sky130_fd_pr__pfet_01v8_lvt   1     2    1        CMO    MIR   VDD     p2
    XA1   sky130_fd_pr__nfet_01v8_lvt   0.5   8    1        MIR    RO    TAIL    n3
    XA2   sky130_fd_pr__nfet_01v8_lvt   0.5   8    1        CMO    VSCM  TAIL    n3
    XKr   sky130_fd_pr__nfet_01v8_lvt   1     8    1        SR     CMI   VSS     n3
    XEr   sky130_fd_pr__nfet_01v8_lvt   8     0.5  4        SNR    CMI   VSS     n3
    XRL   sky130_fd_pr__nfet_01v8       0.42  7    1        RO     VDD   VSCM    n3
    XNr   sky130_fd_pr__nfet_01v8_lvt   0.6   20   1        RO     VSCM  SNR     n4
    XAT   sky130_fd_pr__nfet_01v8_lvt   1.5   20   1        TAIL   VSCM  VSS     n4
}
set gm_pairs {{n1 n2} {p1 p2} {n3 n4}}

# Ports of cutloss_ih_core, and those of each Gm copy as it connects them. Other nets of
# a copy are inner ones.
set core_ports {VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN CMOS CMIS CMOD CMID}
set gm_cells {
    signal {INP INP INN INN VSCM VSCM OUTP GMP OUTN GMN CMO CMOS CMI CMIS}
    dac    {INP DINP INN DINN VSCM VSCM OUTP GDP OUTN GDN CMO CMOD CMI CMID}
}

# MOSCAP ARRAYS
# Ci: four pfet_01v8 units a side, ABBA over BAAB, so CIP and CIN share one centroid.
# Cs and Cdac: one nfet_01v8 unit a net as a cross-coupled quad in a ring of dummies.
set ci_pattern {{CIP CIN CIN CIP} {CIN CIP CIP CIN}}
set ci_tracks {{CIP CIN} {CIN CIP}}
set cs_pattern {{- - - -} {- CDN CSN -} {- CSP CDP -} {- - - -}}
set cs_tracks {{- -} {CDN CSN} {CSP CDP} {- -}}

# HELPERS
proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A flat via1 is 0.26 um high, for a gate contact beside a source or drain strip
proc via1 {x y {flat 0}} {
    set x [on_grid $x]
    set y [on_grid $y]
    set h [expr {$flat ? 0.13 : 0.16}]
    rect m1 [expr {$x - 0.16}] [expr {$y - $h}] [expr {$x + 0.16}] [expr {$y + $h}]
    rect m2 [expr {$x - 0.16}] [expr {$y - $h}] [expr {$x + 0.16}] [expr {$y + $h}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Without its metal2 pad, for a landing on a track that runs on in x
proc via2 {x y {pad 1}} {
    set x [on_grid $x]
    set y [on_grid $y]
    if {$pad} {
        rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    }
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set x [um [expr {($x1 + $x2) / 2.0}]]
    set y [um [expr {($y1 + $y2) / 2.0}]]
    box values $x $y $x $y
    label $name c $layer
}

# One generated cell for each model, size and side of the gate contacts (1 above, -1
# below, 0 both). The gate contacts are cut to 70 % of the gate length, so that source
# and drain metal can run on past them to a rail.
proc device {model w l {fingers 1} {side 0}} {
    global made
    set key $model,$w,$l,$fingers,$side
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model \
            w [expr {$w / double($fingers)}] l $l nf $fingers m 1 guard 0 \
            topc [expr {$side >= 0}] botc [expr {$side <= 0}] polycov 70 viagate 70]
    }
    return $made($key)
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# channel centre to gate contact centre
proc gate_offset {model w} {
    return [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
}

# Tap ring centred on (x, y), contacts w by h apart
proc ring {kind x y w h} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type pwell}
    }
    box values [um $x] [um $y] [um $x] [um $y]
    sky130::guard_ring $w $h [dict merge $sky130::ruleset $types \
        {viagb 100 viagt 100 viagl 70 viagr 70}]
}

proc ring_box {kind left bottom right top} {
    ring $kind [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}] \
        [expr {$right - $left}] [expr {$top - $bottom}]
}

# Straight tap from x1 to x2 at height y, its contacts inset from the ends
proc tap {kind x1 x2 y {inset 0.12}} {
    lassign [expr {$kind eq "n" ? {nsd nsc} : {psd psc}}] diffusion contact
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    box values [um [expr {($x1 + $x2) / 2.0}]] [um $y] [um [expr {($x1 + $x2) / 2.0}]] [um $y]
    sky130::draw_contact [expr {$x2 - $x1 - 2 * $inset}] 0 0 0.08 0.17 $diffusion $contact li horz
    box values [um [expr {$x1 + $inset + 0.08}]] [um [expr {$y - 0.085}]] \
        [um [expr {$x2 - $inset - 0.08}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw horz
}

# MOSCAP ARRAY
# Units on a grid from the lower-left unit centre (x0, y0). Source, drain and body go to
# the rail through metal1 straps between the columns and the tap ring. Each row has a
# metal2 track over its lower and over its upper gate contacts, and a unit joins the
# track of its net. Dummies ("-") are tied to the rail.
proc moscap_array {model w l pattern tracks x0 y0 dx dy kind {taps 0}} {
    set cell [device $model $w $l]
    set contact [gate_offset $model $w]
    set strap [expr {$l / 2.0 + 0.03}]
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set margin [expr {$contact + 0.165 + 0.345}]
    set side [expr {$l / 2.0 + 0.29 + 0.425}]
    set left [expr {$x0 - $side}]
    set right [expr {$x0 + ($columns - 1) * $dx + $side}]
    set bottom [expr {$y0 - $margin}]
    set top [expr {$y0 + ($rows - 1) * $dy + $margin}]
    set ends {}

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $dy}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x0 + $column * $dx}]
            set net [lindex $pattern $row $column]
            place $cell $x $y
            if {$net eq "-"} {
                rect m1 [expr {$x - $strap}] [expr {$y + $contact - 0.115}] \
                    [expr {$x + $strap}] [expr {$y + $contact + 0.115}]
                continue
            }
            if {$net eq [lindex $tracks $row 0]} {
                set yt [expr {$y - $contact}]
            } elseif {$net eq [lindex $tracks $row 1]} {
                set yt [expr {$y + $contact}]
            } else {
                error "no track for $net in row $row"
            }
            via1 $x $yt
            lappend ends $net $x $yt
        }
    }

    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {$x0 + ($column - 0.5) * $dx}]
        set x1 [expr {$column == 0 ? $x0 - $l / 2.0 - 0.26 : $x - $dx / 2.0 + $strap}]
        set x2 [expr {$column == $columns ? $x - $dx / 2.0 + $l / 2.0 + 0.26 : $x + $dx / 2.0 - $strap}]
        rect m1 $x1 $bottom $x2 $top
    }
    if {$taps} {
        for {set row 1} {$row < $rows} {incr row} {
            tap $kind $left $right [expr {$y0 + ($row - 0.5) * $dy}] 0.45
        }
    }
    ring_box $kind $left $bottom $right $top
    return [list $left $bottom $right $top $ends]
}

# GM BLOCK
# Pairs of rows from the bottom, inside a p-tap ring whose lower-left corner is (x0, y0).
# The two rows of a pair share a tap rail between them, and a pfet pair sits in its own
# n-well. Metal2 tracks run in channels under the first pair, between pairs and over the
# last pair, and two rows that face each other across a channel share it. A signal
# terminal drops to the track of its net in metal3, and a net in several channels has a
# metal3 spine at the side nearer its terminals. Supply terminals run to the rail in
# metal1. Rails and supply tracks reach metal3 spines for VSS and VDD at the left.
proc gm_net {copy net} {
    global gm_cells
    if {$net in {VDD VSS}} {
        return $net
    }
    set ports [dict get $gm_cells $copy]
    return [expr {[dict exists $ports $net] ? [dict get $ports $net] : "${copy}_$net"}]
}

proc gm_block {x0 y0 ports} {
    global gm_devices gm_pairs
    set gap 0.5
    set pitch 0.42
    set spacing 0.63
    set vss_x [expr {$x0 + 0.8}]
    set vdd_x [expr {$x0 + 1.52}]

    foreach {name model w l fingers drain gate source row} $gm_devices {
        if {![info exists entries($row)]} {
            set entries($row) 0
        }
        set copies [expr {$entries($row) % 2 ? {dac signal} : {signal dac}}]
        incr entries($row)
        foreach copy $copies {
            lappend placed($row) [list $model $w $l $fingers \
                [gm_net $copy $drain] [gm_net $copy $gate] [gm_net $copy $source]]
        }
    }

    # row sizes
    set rows {}
    set widest 0
    foreach pair $gm_pairs {
        lassign $pair lower upper
        set step($lower) -1
        set step($upper) 1
        foreach row $pair {
            lappend rows $row
            if {![info exists placed($row)]} {
                set placed($row) {}
            }
            set half($row) 0
            set inner($row) 0
            set width($row) [expr {-$gap}]
            foreach one $placed($row) {
                lassign $one model w l fingers
                set finger [expr {$w / double($fingers)}]
                set half($row) [expr {max($half($row), [gate_offset $model $finger] + 0.165)}]
                set inner($row) [expr {max($inner($row), $finger / 2.0 + 0.13)}]
                set width($row) [expr {$width($row) + $fingers * ($l + 0.29) + 0.29 + $gap}]
            }
            set widest [expr {max($widest, $width($row))}]
        }
    }

    # The first pass finds how many spine columns go left of the rows, the second places
    # the rows after them. Track slots and heights do not move between the passes.
    set left_columns 0
    foreach pass {0 1} {
        foreach name {nets reach devices track heights side chreach channels_of members
                level levels zone_of chtrack under below above taken} {
            array unset $name
        }
        set rows_left [expr {$x0 + 2.6 + $left_columns * $spacing}]
        set rows_right [expr {$rows_left + $widest}]
        set centre [expr {$rows_left + $widest / 2.0}]

        # Terminals of each device: strips on a supply run to the rail, the rest drop to a
        # track. Short gates are joined by a metal1 bar and drop over a supply strip, the
        # one place where their drop clears the drops beside it.
        foreach row $rows {
            set x [expr {$rows_left + ($widest - $width($row)) / 2.0}]
            set nets($row) {}
            foreach one $placed($row) {
                lassign $one model w l fingers drain gate source
                set pitch_f [expr {$l + 0.29}]
                set size [expr {$fingers * $pitch_f + 0.29}]
                if {$fingers % 2 && $x + $size / 2.0 > $centre} {
                    lassign [list $source $drain] drain source
                }
                set lift [expr {$step($row) * [gate_offset $model [expr {$w / double($fingers)}]]}]
                set drops {}
                set straps {}
                set bar {}
                for {set k 0} {$k <= $fingers} {incr k} {
                    set xt [expr {$x + 0.145 + $k * $pitch_f}]
                    set net [expr {$k % 2 ? $source : $drain}]
                    if {$net in {VDD VSS}} {
                        lappend straps $xt
                    } else {
                        lappend drops $xt 0 $net
                    }
                }
                set gates {}
                for {set k 0} {$k < $fingers} {incr k} {
                    lappend gates [expr {$x + 0.145 + ($k + 0.5) * $pitch_f}]
                }
                if {$pitch_f / 2.0 >= 0.645} {
                    foreach xt $gates {
                        lappend drops $xt $lift $gate
                    }
                } elseif {[llength $straps]} {
                    set bar [concat $gates [lindex $straps 0]]
                    lappend drops [lindex $straps 0] $lift $gate
                } else {
                    error "no room for the gate drop of $one"
                }
                foreach {xt lift_t net} $drops {
                    if {$net ni $nets($row)} {
                        lappend nets($row) $net
                    }
                    lappend reach($row,$net) $xt
                }
                lappend devices($row) [list $model $w $l $fingers $x $size $drops $straps $bar $lift]
                set x [expr {$x + $size + $gap}]
            }
        }

        # Channels: the tracks under the first row, between the rows of two pairs that
        # face each other, and over the last row. Facing rows share their channel.
        set index 0
        foreach pair $gm_pairs {
            lassign $pair lower upper
            set channel_of($lower) $index
            incr index
            set channel_of($upper) $index
        }
        set last_channel [llength $gm_pairs]
        for {set c 0} {$c <= $last_channel} {incr c} {
            set below($c) {}
            set above($c) {}
            set members($c) {}
        }
        foreach row $rows {
            set c $channel_of($row)
            lappend [expr {$step($row) > 0 ? "below($c)" : "above($c)"}] $row
            foreach net $nets($row) {
                if {$net ni $members($c)} {
                    lappend members($c) $net
                }
                lappend chreach($c,$net) {*}$reach($row,$net)
                lappend channels_of($net) $c
            }
        }

        # Spines: supplies at the far left, a net in several channels on the side of the
        # block nearer its terminals, so that the two halves of a copy mirror each other.
        set spines [dict create VSS $vss_x VDD $vdd_x]
        set side(VSS) left
        set side(VDD) left
        foreach net [lsort [array names channels_of]] {
            if {$net in {VDD VSS} || [llength [lsort -unique $channels_of($net)]] < 2} {
                continue
            }
            set xs {}
            foreach c [lsort -unique $channels_of($net)] {
                lappend xs {*}$chreach($c,$net)
            }
            set mean [expr {[tcl::mathfunc::max {*}$xs] / 2.0 + [tcl::mathfunc::min {*}$xs] / 2.0}]
            set side($net) [expr {$mean < $centre ? "left" : "right"}]
            dict set spines $net {}
        }

        # Each channel has three zones from the bottom: nets of the row below only, nets of
        # both rows, nets of the row above only. In the outer zones the tracks are packed
        # from the left, so that nets whose reach does not overlap share one. A net of both
        # rows has its own track, and one whose drop from below meets the drop from above
        # of another net at the same place sits at least two tracks under it.
        for {set c 0} {$c <= $last_channel} {incr c} {
            set from_below {}
            set from_above {}
            foreach row $below($c) {
                foreach net $nets($row) {
                    foreach xt $reach($row,$net) {
                        lappend from_below $net $xt
                    }
                }
            }
            foreach row $above($c) {
                foreach net $nets($row) {
                    foreach xt $reach($row,$net) {
                        lappend from_above $net $xt
                    }
                }
            }
            set nets_below [lsort -unique [dict keys [dict create {*}$from_below]]]
            set nets_above [lsort -unique [dict keys [dict create {*}$from_above]]]
            set shared {}
            set zone_nets(0) {}
            set zone_nets(2) {}
            foreach net $members($c) {
                set in_below [expr {$net in $nets_below}]
                set in_above [expr {$net in $nets_above}]
                if {$in_below && $in_above} {
                    lappend shared $net
                } else {
                    lappend zone_nets([expr {$in_below ? 0 : 2}]) $net
                }
            }

            foreach zone {0 2} {
                set spans {}
                foreach net $zone_nets($zone) {
                    set xs $chreach($c,$net)
                    if {[dict exists $spines $net]} {
                        lappend xs [expr {$side($net) eq "left" ? $rows_left - 1.0 : $rows_right + 1.0}]
                    }
                    lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
                }
                set ends {}
                foreach span [lsort -real -index 0 $spans] {
                    lassign $span left right net
                    set at 0
                    while {$at < [llength $ends] && [lindex $ends $at] + 0.6 > $left} {
                        incr at
                    }
                    lset ends $at $right
                    set level($c,$net) $at
                }
                set levels($c,$zone) [llength $ends]
            }

            foreach net $shared {
                set under($net) {}
            }
            foreach {lower_net xb} $from_below {
                foreach {upper_net xa} $from_above {
                    if {$lower_net ne $upper_net && $lower_net in $shared && $upper_net in $shared
                            && abs($xa - $xb) < 0.66 && $lower_net ni $under($upper_net)} {
                        lappend under($upper_net) $lower_net
                    }
                }
            }
            set next 0
            set left_over $shared
            while {[llength $left_over]} {
                set ready {}
                foreach net $left_over {
                    set waiting 0
                    foreach other $under($net) {
                        if {$other in $left_over} {
                            set waiting 1
                        }
                    }
                    if {!$waiting} {
                        lappend ready $net
                    }
                }
                if {![llength $ready]} {
                    error "channel $c: drops of [join $left_over {, }] cross each other"
                }
                set net [lindex $ready 0]
                set xs $chreach($c,$net)
                if {[dict exists $spines $net]} {
                    lappend xs [expr {$side($net) eq "left" ? $rows_left - 1.0 : $rows_right + 1.0}]
                }
                set left [tcl::mathfunc::min {*}$xs]
                set right [tcl::mathfunc::max {*}$xs]
                set at 0
                foreach other $under($net) {
                    set at [expr {max($at, $level($c,$other) + 2)}]
                }
                while {[info exists taken($c,$at)]} {
                    set clear 1
                    foreach {low high} $taken($c,$at) {
                        if {$left < $high + 0.6 && $right > $low - 0.6} {
                            set clear 0
                        }
                    }
                    if {$clear} {
                        break
                    }
                    incr at
                }
                lappend taken($c,$at) $left $right
                set level($c,$net) $at
                set next [expr {max($next, $at + 1)}]
                set left_over [lsearch -all -inline -not -exact $left_over $net]
            }
            set levels($c,1) $next
            foreach net $members($c) {
                set zone_of($c,$net) [expr {$net in $shared ? 1 : ($net in $nets_below ? 0 : 2)}]
            }
        }

        # heights: channel, row, rail, row for each pair, then the last channel. Zones
        # are 0.7 apart, so that drops from opposite rows that end in neighbouring zones
        # clear each other.
        set y_now [expr {$y0 + 0.8}]
        for {set c 0} {$c <= $last_channel} {incr c} {
            set base [expr {$c == 0 ? $y_now : $y_now + 0.5}]
            set y_zone $base
            foreach zone {0 1 2} {
                set zone_base($c,$zone) $y_zone
                if {$levels($c,$zone)} {
                    set y_zone [expr {$y_zone + ($levels($c,$zone) - 1) * $pitch + 0.7}]
                }
            }
            set channel_top [expr {$y_zone > $base ? $y_zone - 0.7 : $base - $pitch}]
            foreach net $members($c) {
                set yk [expr {$zone_base($c,$zone_of($c,$net)) + $level($c,$net) * $pitch}]
                set chtrack($c,$net) $yk
                lappend heights($net) $yk
                foreach row [concat $below($c) $above($c)] {
                    set track($row,$net) $yk
                }
            }
            if {$c == $last_channel} {
                set y_top [expr {$channel_top + 0.5}]
                break
            }
            lassign [lindex $gm_pairs $c] lower upper
            set y($lower) [expr {$channel_top + 0.5 + $half($lower)}]
            set rail([lindex $gm_pairs $c]) [expr {$y($lower) + $inner($lower) + 0.3}]
            set y($upper) [expr {$rail([lindex $gm_pairs $c]) + 0.3 + $inner($upper)}]
            set y_now [expr {$y($upper) + $half($upper)}]
            set pair [lindex $gm_pairs $c]
            set well($pair) [string match *pfet* [lindex [concat $placed($lower) $placed($upper)] 0 0]]
            set rail_of($lower) $rail($pair)
            set rail_of($upper) $rail($pair)
        }

        # spines on one side that do not overlap in height share a column
        foreach way {left right} {
            set tops {}
            set spans {}
            dict for {net xs} $spines {
                if {$net ni {VDD VSS} && $side($net) eq $way} {
                    set ys [lsort -real $heights($net)]
                    lappend spans [list [lindex $ys 0] [lindex $ys end] $net]
                }
            }
            foreach span [lsort -real -index 0 $spans] {
                lassign $span low high net
                set at 0
                while {$at < [llength $tops] && [lindex $tops $at] + 0.6 > $low} {
                    incr at
                }
                lset tops $at $high
                dict set spines $net [expr {$way eq "left" ? $rows_left - 1.0 - $at * $spacing \
                    : $rows_right + 1.0 + $at * $spacing}]
            }
            set columns($way) [llength $tops]
        }
        set left_columns $columns(left)
    }
    set x_right [expr {$rows_right + 1.8 + max(0, $columns(right) - 1) * $spacing}]

    # ring, wells and rails
    ring_box p $x0 $y0 $x_right $y_top
    set rails(VSS) [list $y0 $y_top]
    set rails(VDD) {}
    foreach pair $gm_pairs {
        lassign $pair lower upper
        if {$well($pair)} {
            rect nwell [expr {$rows_left - 0.6}] [expr {$y($lower) - $half($lower) - 0.3}] \
                [expr {$rows_right + 0.6}] [expr {$y($upper) + $half($upper) + 0.3}]
            set supply VDD
        } else {
            set supply VSS
        }
        tap [expr {$well($pair) ? "n" : "p"}] [expr {$rows_left - 0.3}] [expr {$rows_right + 0.3}] $rail($pair)
        rect m1 [dict get $spines $supply] [expr {$rail($pair) - 0.115}] $rows_left [expr {$rail($pair) + 0.115}]
        lappend rails($supply) $rail($pair)
    }

    # devices, straps and drops
    foreach row $rows {
        if {![info exists devices($row)]} {
            continue
        }
        foreach one $devices($row) {
            lassign $one model w l fingers x size drops straps bar lift
            # A one-sided device is centred on its outline, not on its channel.
            set shift [expr {$step($row) * [on_grid [expr {([gate_offset $model 0] + 0.035) / 2.0}]]}]
            place [device $model $w $l $fingers $step($row)] [expr {$x + $size / 2.0}] [expr {$y($row) + $shift}]
            foreach xt $straps {
                rect m1 [expr {$xt - 0.115}] $y($row) [expr {$xt + 0.115}] $rail_of($row)
            }
            if {[llength $bar]} {
                set yg [expr {$y($row) + $lift}]
                rect m1 [expr {[tcl::mathfunc::min {*}$bar] - 0.115}] [expr {$yg - 0.115}] \
                    [expr {[tcl::mathfunc::max {*}$bar] + 0.115}] [expr {$yg + 0.115}]
            }
            foreach {xt lift_t net} $drops {
                set yt [expr {$y($row) + $lift_t}]
                set yk $track($row,$net)
                via1 $xt $yt [expr {$lift_t != 0}]
                via2 $xt $yt
                rect m3 [expr {$xt - 0.165}] $yt [expr {$xt + 0.165}] $yk
                via2 $xt $yk 0
            }
        }
    }

    # tracks, spines and labels
    for {set c 0} {$c <= $last_channel} {incr c} {
        foreach net $members($c) {
            set xs $chreach($c,$net)
            set yk $chtrack($c,$net)
            if {[dict exists $spines $net]} {
                lappend xs [dict get $spines $net]
            }
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {$yk - 0.14}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.185}] [expr {$yk + 0.14}]
        }
    }
    foreach net {VSS VDD} {
        foreach yk $rails($net) {
            via1 [dict get $spines $net] $yk
            lappend heights($net) $yk
        }
    }
    dict for {net xs} $spines {
        set ys [lsort -real $heights($net)]
        set x1 [expr {$xs - 0.165}]
        set x2 [expr {$xs + 0.165}]
        if {$net in $ports && $net ni {VDD VSS}} {
            pin $net m3 $x1 [lindex $ys 0] $x2 [lindex $ys end]
            set labelled($net) 1
        } else {
            rect m3 $x1 [lindex $ys 0] $x2 [lindex $ys end]
        }
        foreach yk $ys {
            via2 $xs $yk [expr {$net in {VDD VSS} && $yk in $rails($net)}]
        }
    }
    foreach row $rows {
        foreach net $nets($row) {
            if {$net ni $ports || [info exists labelled($net)]} {
                continue
            }
            set labelled($net) 1
            set xs [tcl::mathfunc::max {*}$reach($row,$net)]
            pin $net m2 [expr {$xs - 0.185}] [expr {$track($row,$net) - 0.14}] \
                [expr {$xs + 0.185}] [expr {$track($row,$net) + 0.14}]
        }
    }
    return [list $x0 $y0 $x_right $y_top $vdd_x [tcl::mathfunc::max {*}$heights(VDD)]]
}

# TOP CELL
cellname create cutloss_ih_core
load cutloss_ih_core

lassign [gm_block 0 0 $core_ports] gm_left gm_bottom gm_right gm_top vdd_x vdd_top

# integrating array above the Gm block, its CIP and CIN tracks out to a metal3 strap at
# each end
set ci_x0 [expr {$gm_left + 1.3 + 0.715 + 8.0 + 0.29}]
set ci_y0 [expr {$gm_top + 1.5 + 8.32 + 0.51}]
lassign [moscap_array sky130_fd_pr__pfet_01v8 16 16 $ci_pattern $ci_tracks \
    $ci_x0 $ci_y0 16.9 17.66 n 1] ci_left ci_bottom ci_right ci_top ci_ends
foreach {net x y} $ci_ends {
    lappend ci_rows($net) $y
}
foreach net {CIP CIN} offset {1.3 0.65} {
    set ys [lsort -unique -real $ci_rows($net)]
    foreach x [list [expr {$ci_left - $offset}] [expr {$ci_right + $offset}]] {
        foreach y $ys {
            rect m2 $x [expr {$y - 0.16}] [expr {$x > $ci_left ? $ci_left : $ci_right}] [expr {$y + 0.16}]
            via2 $x $y
        }
        pin $net m3 [expr {$x - 0.175}] [expr {[lindex $ys 0] - 0.165}] \
            [expr {$x + 0.175}] [expr {[lindex $ys end] + 0.165}]
    }
}

# sampling and DAC array beside Ci, over the right end of the Gm block, its ring joined to
# the Gm ring in metal1
set cs_size 3.9
set cs_dx [expr {$cs_size + 0.9}]
set cs_dy [expr {$cs_size + 1.1}]
set cs_x0 [expr {$ci_right + 1.3 + 0.175 + 1.5 + 0.6 + $cs_size / 2.0 + 0.715}]
set cs_y0 [expr {$gm_top + 1.5 + [gate_offset sky130_fd_pr__nfet_01v8 $cs_size] + 0.51}]
lassign [moscap_array sky130_fd_pr__nfet_01v8 $cs_size $cs_size $cs_pattern $cs_tracks \
    $cs_x0 $cs_y0 $cs_dx $cs_dy p] cs_left cs_bottom cs_right cs_top cs_ends
if {$cs_bottom > $gm_top} {
    set x [expr {($cs_left + $cs_right) / 2.0}]
    pin VSS m1 [expr {$x - 0.5}] $gm_top [expr {$x + 0.5}] $cs_bottom
} else {
    set y [expr {$cs_bottom + 2.0}]
    pin VSS m1 $gm_right [expr {$y - 0.5}] $cs_left [expr {$y + 0.5}]
}
foreach {net x y} $cs_ends {
    if {$x < ($cs_left + $cs_right) / 2.0} {
        pin $net m2 [expr {$cs_left - 0.6}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    } else {
        pin $net m2 $x [expr {$y - 0.16}] [expr {$cs_right + 0.6}] [expr {$y + 0.16}]
    }
}

# VDD spine of the Gm block on to the ring of Ci
via1 $vdd_x $ci_bottom
via2 $vdd_x $ci_bottom
rect m3 [expr {$vdd_x - 0.165}] $vdd_top [expr {$vdd_x + 0.165}] $ci_bottom
pin VDD m1 [expr {$ci_left + 2.0}] [expr {$ci_top - 0.115}] [expr {$ci_left + 4.0}] [expr {$ci_top + 0.115}]

# OUTPUT
select top cell
set area [box values]
set width [expr {([lindex $area 2] - [lindex $area 0]) * 0.005}]
set height [expr {([lindex $area 3] - [lindex $area 1]) * 0.005}]
puts [format "cutloss_ih_core: %.2f um by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
file mkdir build/layout
gds write build/layout/cutloss_ih_core.gds
quit -noprompt
