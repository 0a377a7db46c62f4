# Run by make layout from the project's root, after make netlist.

# SIZES
proc netlist_size {device key} {
    set file [open build/netlist/switch_core.spice]
    set text [read $file]
    close $file
    if {![regexp -line "^$device .* $key=(\\S+)" $text -> value]} {
        error "no $key on $device in build/netlist/switch_core.spice"
    }
    return [expr {round([magic::spice2float $value] * 1e9) / 1000.0}]
}

set unit_w 2.0                           ;# switch unit, seven per switch for R_on near 87 ohm at tt
set unit_l 0.13
set rdeg_w [netlist_size XRD0p w]        ;# drawn as two parallel segments of half this width
set rdeg_l [netlist_size XRD0p l]
set cg_side 14.0                         ;# C_g 0.29 pF, about 11 gate loads
set rg_w 0.5                             ;# R_g 13.6 kohm, R_g C_g near 4 ns
set rg_l 4.5
set cc_side 45.0                         ;# C_c 3 pF
set inverter_p_w [netlist_size XMP0 w]
set inverter_n_w [netlist_size XMN0 w]

# FLOORPLAN
set unit_pitch 1.1                       ;# 0.29 um of diffusion between units
set seg_pitch [expr {$rdeg_w / 2 + 0.8}] ;# pSD of neighbouring segments 0.44 um apart (pSD.b 0.31)
set trunk_pitch 1.2                      ;# gate tracks; an empty track between gate trunks leaves 2.2 um
set deg_pitch 1.2                        ;# a wider pitch lengthens the drain stubs by more than it saves
set trunk_w 0.2
set if_tracks {ifip ifin ifqp ifqn}
set if_pitch 0.41                        ;# metal3 over the units at minimum pitch, IF coupling is harmless
set row_pitch 17.5                       ;# C_g rows, TopMetal1 plates 3.9 um apart
set finger_pitch 0.51                    ;# the generator's MOS finger pitch at L = 0.13 um

# Switch in each unit slot, left to right. Every switch has one unit in each run of eight active
# slots (the middle run straddles the centre dummy), and its seven slots sum to zero about the
# centre, so all eight switches share the array's centroid. The two switches of a phase also have
# about the same neighbours, because neighbouring gate stubs couple and load the gates.
set slots {
    dummy
    180n 90n 270p 180p 90p 0p 270n 0n 270n 0p 180p 0n 90n 90p 270p 180n
    90p 0n 270p 90n 270n 0p 180n 180p 180n 0n 270p 0p dummy 90p 180p 270n
    90n 180p 270n 0n 0p 180n 90p 90n 270p 90p 90n 270n 180p 0n 0p 270p
    180n 270p 180n 90n 0p 180p 270n 90p 0n
    dummy
}

# R_deg segments from left to right, each R_deg mirrored about the centre
set segments {dummy 270n 270p 180n 180p 90n 90p 0n 0p 0p 0n 90p 90n 180p 180n 270p 270n dummy}

set phases {0 90 180 270}
set switches {0p 0n 90p 90n 180p 180n 270p 270n}
array set if_net {0p ifip 0n ifin 180p ifin 180n ifip 90p ifqp 90n ifqn 270p ifqn 270n ifqp}

# HELPERS
proc um {value} {
    return "[expr {round($value * 200) / 200.0}]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Vias from metal $low up to metal $high, with 0.05 um of metal around each cut area
proc stack {x y low high {width 0.3} {height 0.3}} {
    set pad_w [expr {max($width + 0.1, 0.4)}]
    set pad_h [expr {max($height + 0.1, 0.4)}]
    for {set m $low} {$m <= $high} {incr m} {
        centred metal$m $x $y $pad_w $pad_h
    }
    for {set m $low} {$m < $high} {incr m} {
        centred via$m $x $y $width $height
    }
}

# Tap strip 0.3 um high along y, with its contact and metal1
proc tap_strip {diffusion contact x1 x2 y} {
    rect metal1 [expr {$x1 - 0.12}] [expr {$y - 0.15}] [expr {$x2 + 0.12}] [expr {$y + 0.15}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

set drafts 0
proc device {generator args} {
    global drafts
    incr drafts
    box 0 0 0 0
    magic::gencell sg13g2::$generator draft$drafts {*}$args
    set def [instance list celldef draft$drafts]
    select cell draft$drafts
    delete
    return $def
}

proc place {def name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0
    identify $name
}

# Fewest fingers of at most 4 um that put the finger width on the 10 nm grid
proc fingers {width} {
    set count [expr {int(ceil($width / 4.0))}]
    while {round($width * 100) % $count != 0} {
        incr count
    }
    return $count
}

# Widths across the C_g block, from the axis out: inverter, vddlo and vss rails on one side and
# the lob lines on the other, the C_g plates, and the channel that takes the gate lines up.
set nf_p [fingers $inverter_p_w]
set nf_n [fingers $inverter_n_w]
set wf_p [expr {$inverter_p_w / $nf_p}]
set wf_n [expr {$inverter_n_w / $nf_n}]
set nf_max [expr {max($nf_p, $nf_n)}]
set inverter_half [expr {$nf_max * $finger_pitch / 2 + 0.46}]
set vddlo_x [expr {$inverter_half + 0.9}]
set vss_x [expr {$inverter_half + 1.9}]
set lob_pitch 1.2                        ;# lob lines and vss shields 0.8 um apart
set column [expr {$inverter_half + 0.9 + $lob_pitch * 8 + 1.2}]
set plate_out [expr {$column + $cg_side + 1.2}]
set cg_x [expr {$column + $cg_side / 2 + 0.6}]
set track_pitch 2.6                      ;# gate lines of neighbouring C_g rows 2.2 um apart
set channel_end [expr {$plate_out + 1.2 + 3 * $track_pitch + 0.5}]

load switch_core
box 0 0 0 0

# SWITCH ROW
# Units sit at y = 0 with the drain left of the gate. Only the drain leaves upwards, on metal2 to the
# deg trunks above. Sources join four IF tracks that run over the units on metal3, and the gate
# leaves downwards from its lower contact. The generator's full-height metal2 on drain and source is
# left out, since it faced the two terminals 0.31 um apart over the whole unit width.
set half [expr {$unit_w / 2}]
set unit [device sg13_lv_nmos w $unit_w l $unit_l nf 1 m 1 topc 1 botc 1 viagate 0 viadrn 0 viasrc 0]
set gate_y [expr {-$half - 0.22}]
set upper_tap [expr {$half + 0.75}]
set lower_tap [expr {-$half - 0.85}]
set row_end [expr {max(29 * $unit_pitch + 1.3, $channel_end + 1.2)}]

# Nothing but deg trunks lies above the row. At RF an off switch's deg node hangs behind its R_deg,
# so whatever it couples to (IF, vss or a shield) draws current away from the on branch. The gate
# trunks get empty tracks instead of shields, since a shield loads the gate more than a neighbour
# two tracks away does.
set upper_tracks {deg0p deg0n deg90p deg90n deg180p deg180n deg270p deg270n}
# Gate trunks run in the reverse order of the C_g rows: a phase with a long line from its C_g gets
# short stubs to its units, which evens out the gate capacitance between phases.
set lower_tracks {g270p empty g270n empty g180p empty g180n empty g90p empty g90n empty g0p empty g0n}
foreach tracks [list $upper_tracks $lower_tracks] start [list [expr {$half + 1.6}] [expr {-$half - 1.7}]] \
    step [list $deg_pitch -$trunk_pitch] group {upper lower} {
    set y $start
    foreach net $tracks {
        if {$net ne "empty"} {set trunk_y($net) $y}
        set last($group) $y
        set y [expr {$y + $step}]
    }
}
set upper_top [expr {$last(upper) + $trunk_w / 2}]
set lower_bottom [expr {$last(lower) - $trunk_w / 2}]
set y -0.74
foreach net $if_tracks {
    set if_y($net) $y
    set y [expr {$y + $if_pitch}]
}
set drain_via 0.78                       ;# top of the drain strip, 0.055 um of metal1 beyond the cut

tap_strip psubdiff psubdiffcont -$row_end $row_end $upper_tap
tap_strip psubdiff psubdiffcont -$row_end $row_end $lower_tap
foreach side {-1 1} {
    set x [expr {$side * ($row_end - 0.2)}]
    centred metal1 $x 0 0.4 [expr {$upper_tap - $lower_tap + 0.3}]
}

set slot -29
set dummies 0
foreach s $slots {
    set x [expr {$slot * $unit_pitch}]
    if {$s eq "dummy"} {
        place $unit XMD[incr dummies] $x 0
        # drain, gate and source shorted to the tap strip above
        rect metal1 [expr {$x - 0.405}] [expr {-$half + 0.075}] [expr {$x + 0.405}] $upper_tap
        rect metal1 [expr {$x - 0.215}] [expr {-$half - 0.325}] [expr {$x + 0.215}] [expr {-$half - 0.115}]
    } else {
        if {![info exists units($s)]} {set units($s) 0}
        place $unit XMS$s[incr units($s)] $x 0
        lappend unit_x($s) $x

        # drain stub to the far deg trunk of its phase, so the two switches of a phase carry the
        # same metal
        set phase [string range $s 0 end-1]
        set drain_end [expr {max($trunk_y(deg${phase}p), $trunk_y(deg${phase}n))}]
        set xd [expr {$x - 0.255}]
        centred via1 $xd $drain_via 0.2 0.2
        rect metal2 [expr {$xd - 0.1}] [expr {$drain_via - 0.15}] [expr {$xd + 0.1}] [expr {$drain_end + 0.2}]
        centred via2 $xd $trunk_y(deg$s) 0.2 0.2

        # source up to its IF track; the pad is wide rather than tall to clear the gate via below
        set xs [expr {$x + 0.255}]
        set ys $if_y($if_net($s))
        centred via1 $xs $ys 0.2 0.2
        rect metal2 [expr {$x + 0.105}] [expr {$ys - 0.21}] [expr {$x + 0.455}] [expr {$ys + 0.21}]
        centred via2 $xs $ys 0.2 0.2

        # The generator's gate contacts carry too little metal1 (M1.d). The upper one gets a pad,
        # and the lower one an own via.
        set gate_end [expr {min($trunk_y(g${phase}p), $trunk_y(g${phase}n))}]
        rect metal1 [expr {$x - 0.215}] [expr {$half + 0.115}] [expr {$x + 0.215}] [expr {$half + 0.325}]
        rect metal1 [expr {$x - 0.15}] [expr {$gate_y - 0.26}] [expr {$x + 0.15}] [expr {$gate_y + 0.08}]
        centred via1 $x [expr {$gate_y - 0.115}] 0.2 0.2
        rect metal2 [expr {$x - 0.1}] [expr {$gate_end - 0.2}] [expr {$x + 0.1}] [expr {$gate_y + 0.03}]
        centred via2 $x $trunk_y(g$s) 0.2 0.2
    }
    incr slot
}

# TRUNKS
# Each trunk ends at its outermost unit, R_deg segment or gate line rather than at the row's end.
# Vias onto a trunk are no taller than the trunk, since two bumps side by side leave a notch (M3.b).
set k 0
foreach s $segments {
    if {$s ne "dummy"} {lappend ends(deg$s) [expr {($k - 8.5) * $seg_pitch}]}
    incr k
}
foreach phase $phases row {0 1 2 3} {
    foreach side {-1 1} suffix {p n} {
        lappend ends(g$phase$suffix) [expr {$side * ($plate_out + 1.2 + $track_pitch * $row)}]
    }
}
foreach s $switches {
    foreach net [list deg$s g$s] {
        set xs [concat $unit_x($s) $ends($net)]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        rect metal3 $left [expr {$trunk_y($net) - $trunk_w / 2}] $right [expr {$trunk_y($net) + $trunk_w / 2}]
        tag $net metal3 [expr {$left + 0.3}] $trunk_y($net)
    }
}

# R_DEG ROW
set seg_w [expr {$rdeg_w / 2}]
set segment [device rppd w $seg_w l $rdeg_l m 1 bar 0 guard 0]
set rdeg_y [expr {$upper_top + 1.0 + $rdeg_l / 2 + 0.61}]
set pad [expr {$rdeg_l / 2 + 0.24}]
set mix_y(mixp) [expr {$rdeg_y + $rdeg_l / 2 + 1.5}]
set mix_y(mixn) [expr {$mix_y(mixp) + 1.4}]
set top_tap [expr {$mix_y(mixn) + 1.3}]
set mix_end [expr {8 * $seg_pitch}]

tap_strip psubdiff psubdiffcont -$row_end $row_end $top_tap
foreach net {mixp mixn} {
    centred metal3 0 $mix_y($net) [expr {2 * $mix_end}] 1.0
    pin $net metal3 [expr {-$mix_end + 0.5}] $mix_y($net)
}

set k 0
foreach s $segments {
    set x [expr {($k - 8.5) * $seg_pitch}]
    set bottom [expr {$rdeg_y - $pad}]
    set top [expr {$rdeg_y + $pad}]
    if {$s eq "dummy"} {
        place $segment XRDD$k $x $rdeg_y
        # both ends shorted to the tap strip above
        rect metal2 [expr {$x - 0.5}] [expr {$bottom - 0.1}] [expr {$x + 0.5}] [expr {$top_tap + 0.1}]
        centred via1 $x $top_tap 0.6 0.2
    } else {
        set copy [expr {$k < 9 ? "a" : "b"}]
        place $segment XRD$s$copy $x $rdeg_y
        stack $x $bottom 2 4 0.6 0.26
        rect metal4 [expr {$x - 0.15}] [expr {$trunk_y(deg$s) - 0.15}] [expr {$x + 0.15}] $bottom
        centred via3 $x $trunk_y(deg$s) 0.3 0.2
        set net [expr {[string index $s end] eq "p" ? "mixp" : "mixn"}]
        rect metal2 [expr {$x - 0.5}] $top [expr {$x + 0.5}] [expr {$mix_y($net) + 0.3}]
        centred via2 $x $mix_y($net) 0.8 0.5
    }
    incr k
}

# VSS SPINES
# Metal4 at both ends of the rows joins the three tap strips; the inverters join at the centre.
foreach side {-1 1} {
    set x [expr {$side * ($row_end - 0.2)}]
    stack $x $lower_tap 1 4
    stack $x $top_tap 1 4
    rect metal4 [expr {$x - 0.2}] [expr {$lower_bottom + 0.05}] [expr {$x + 0.2}] $top_tap
}
pin vss metal1 [expr {-$row_end + 0.2}] $lower_tap

# C_G BLOCK
# Each row holds one phase: its last inverter on the axis and its two C_g mirrored about it, so the
# two LO wires of a phase have the same length. Gates leave through the outer channels.
set pmos [device sg13_lv_pmos w $wf_p l 0.13 nf $nf_p m 1 topc 1 botc 1 viagate 0]
set nmos [device sg13_lv_nmos w $wf_n l 0.13 nf $nf_n m 1 topc 1 botc 1 viagate 0]
set cg [device cap_cmim w $cg_side l $cg_side m 1]
set rg [device rhigh w $rg_w l $rg_l m 1 bar 0 guard 0]

set cg_top [expr {$lower_bottom - 2.0}]
set pn_gap 1.6                            ;# PMOS to NMOS diffusion, room for both gate contacts
set rg_pad [expr {$rg_l / 2 + 0.24}]

set row 0
foreach phase $phases {
    set y [expr {$cg_top - $cg_side / 2 - 0.6 - $row_pitch * $row}]
    set row_y($row) $y

    # inverter
    set yp [expr {$y + $pn_gap / 2 + $wf_p / 2}]
    set yn [expr {$y - $pn_gap / 2 - $wf_n / 2}]
    place $pmos XMP$phase 0 $yp
    place $nmos XMN$phase 0 $yn
    set ntap_y [expr {$y + $pn_gap / 2 + $wf_p + 0.85}]
    set ptap_y [expr {$y - $pn_gap / 2 - $wf_n - 0.85}]
    set pdiff_half [expr {$nf_p * $finger_pitch / 2 + 0.15}]
    set ndiff_half [expr {$nf_n * $finger_pitch / 2 + 0.15}]
    rect nwell [expr {-$pdiff_half - 0.31}] [expr {$y + $pn_gap / 2 - 0.31}] \
        [expr {$pdiff_half + 0.31}] [expr {$ntap_y + 0.39}]
    tap_strip nsubdiff nsubdiffcont [expr {-$pdiff_half + 0.07}] [expr {$pdiff_half - 0.07}] $ntap_y
    tap_strip psubdiff psubdiffcont [expr {-$ndiff_half + 0.07}] [expr {$ndiff_half - 0.07}] $ptap_y
    rect metal2 [expr {-$pdiff_half}] [expr {$ntap_y - 0.13}] [expr {$vddlo_x + 0.3}] [expr {$ntap_y + 0.13}]
    centred via1 0 $ntap_y [expr {2 * $pdiff_half - 0.3}] 0.2
    centred via2 $vddlo_x $ntap_y 0.3 0.2
    rect metal2 [expr {-$ndiff_half}] [expr {$ptap_y - 0.13}] [expr {$vss_x + 0.3}] [expr {$ptap_y + 0.13}]
    centred via1 0 $ptap_y [expr {2 * $ndiff_half - 0.3}] 0.2
    centred via2 $vss_x $ptap_y 0.3 0.2

    # outer gate contacts joined, for metal1 area
    foreach count [list $nf_p $nf_n] edge [list [expr {$y + $pn_gap / 2 + $wf_p}] [expr {$y - $pn_gap / 2 - $wf_n}]] \
        direction {1 -1} {
        set reach [expr {max(($count - 1) * $finger_pitch / 2 + 0.13, 0.215)}]
        rect metal1 -$reach [expr {$edge + $direction * 0.115}] $reach [expr {$edge + $direction * 0.325}]
    }

    # drains to the output bar, sources to the tap bars; even strips are drains
    set drain_min 1e9
    set drain_max -1e9
    foreach {count width centre direction} [list $nf_p $wf_p $yp 1 $nf_n $wf_n $yn -1] {
        for {set j 0} {$j <= $count} {incr j} {
            set xs [expr {($j - $count / 2.0) * $finger_pitch}]
            set inner [expr {$centre - $direction * ($width / 2 - 0.3)}]
            set outer [expr {$centre + $direction * ($width / 2 - 0.3)}]
            if {$j % 2 == 0} {
                rect metal2 [expr {$xs - 0.1}] $y [expr {$xs + 0.1}] $inner
                set drain_min [expr {min($drain_min, $xs)}]
                set drain_max [expr {max($drain_max, $xs)}]
            } else {
                set bar [expr {$direction > 0 ? $ntap_y : $ptap_y}]
                rect metal2 [expr {$xs - 0.1}] $outer [expr {$xs + 0.1}] [expr {$bar + $direction * 0.13}]
            }
        }
    }
    rect metal2 [expr {$drain_min - 0.1}] [expr {$y - 0.15}] [expr {$drain_max + 0.1}] [expr {$y + 0.15}]

    # gate plate joining both devices' inner gate contacts, and the input from lob
    set gate_half [expr {($nf_max - 1) * $finger_pitch / 2 + 0.13}]
    set input_x [expr {$drain_min - 0.6}]
    rect metal1 [expr {$input_x - 0.2}] [expr {$y - $pn_gap / 2 + 0.14}] $gate_half [expr {$y + $pn_gap / 2 - 0.14}]
    stack $input_x $y 1 3
    set lob_x [expr {-($inverter_half + 0.9 + $lob_pitch * (2 * $row + 1))}]
    set lob_line($phase) $lob_x
    rect metal3 [expr {$lob_x - 0.2}] [expr {$y - 0.2}] $input_x [expr {$y + 0.2}]
    centred via3 $lob_x $y 0.3 0.3

    # output up to the metal5 LO wire, which ends on both C_g bottom plates
    stack 0 $y 2 5
    rect metal5 -$column [expr {$y - 0.5}] $column [expr {$y + 0.5}]
    tag lo$phase metal5 [expr {-$column + 0.5}] $y

    # C_g, its TopMetal1 tab out to the channel, R_g and the gate line up to the trunk
    foreach side {-1 1} suffix {p n} {
        set s $phase$suffix
        place $cg XCG$s [expr {$side * $cg_x}] $y
        set track [expr {$plate_out + 1.2 + $track_pitch * $row}]
        set xt [expr {$side * $track}]
        set landing [expr {$y + 4.9}]
        set tab_in [expr {$cg_x + $cg_side / 2 - 1.0}]
        rect metal6 [expr {$side * $tab_in}] [expr {$y + 4.0}] [expr {$side * ($track + 0.9)}] [expr {$y + 5.8}]
        centred metal5 $xt $landing 0.9 0.9
        centred via5 $xt $landing 0.8 0.8
        stack $xt $landing 4 5
        set rg_y [expr {$landing - 1.0 - $rg_pad}]
        place $rg XRG$s $xt $rg_y
        stack $xt [expr {$rg_y + $rg_pad}] 2 4 0.2 0.2
        rect metal4 [expr {$xt - 0.2}] [expr {$rg_y + $rg_pad - 0.2}] [expr {$xt + 0.2}] [expr {$trunk_y(g$s) + 0.2}]
        centred via3 $xt $trunk_y(g$s) 0.3 0.2
        centred metal2 $xt [expr {$rg_y - $rg_pad}] 0.4 0.4
        pin vg$s metal2 $xt [expr {$rg_y - $rg_pad}]
    }
    incr row
}

# column rails and LO inputs
set block_bottom [expr {$row_y(3) - $cg_side / 2 - 0.6}]
set link_y [expr {$cg_top - 0.7}]
set shield_inner [expr {-($inverter_half + 0.9)}]
set shield_outer [expr {$shield_inner - $lob_pitch * 8}]
rect metal3 [expr {$vddlo_x - 0.3}] $block_bottom [expr {$vddlo_x + 0.3}] [expr {$row_y(0) + 6.0}]
rect metal3 [expr {$vss_x - 0.3}] $block_bottom [expr {$vss_x + 0.3}] [expr {$link_y + 0.3}]
pin vddlo metal3 $vddlo_x [expr {$block_bottom + 0.3}]
foreach phase $phases {
    set x $lob_line($phase)
    rect metal4 [expr {$x - 0.2}] $block_bottom [expr {$x + 0.2}] [expr {$row_y(0) + 0.25}]
    pin lob$phase metal4 $x [expr {$block_bottom + 0.3}]
}

# A vss line on either side of each lob line gives every lob line the same load, and keeps the
# falling edge of one phase off the rising edge of the next.
for {set m 0} {$m <= 8} {incr m 2} {
    set x [expr {$shield_inner - $lob_pitch * $m}]
    rect metal4 [expr {$x - 0.2}] $block_bottom [expr {$x + 0.2}] $link_y
}

# vss from the centre of the lower tap strip down to the column's vss rail
stack 0 $lower_tap 1 4
rect metal4 -0.3 $link_y 0.3 $lower_tap
rect metal4 [expr {$shield_outer - 0.2}] [expr {$link_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$link_y + 0.3}]
centred via3 $vss_x $link_y 0.3 0.3

# C_C
# Painted rather than generated, because the kit's generator stops at 30 um while MIM.g allows a
# 75 um square. The layers follow the generator's: metal5 0.6 um past the MIM, Vmim 0.2 um inside.
set cc_x [expr {$channel_end + 2.0 + $cc_side / 2 + 0.6}]
set cc_y [expr {$cg_top - $cc_side / 2 - 0.6}]
set cc_landing [expr {$cc_y + $cc_side / 2 + 2.1}]
foreach side {-1 1} top {ifip ifqp} bottom {ifin ifqn} {
    set x [expr {$side * $cc_x}]
    centred metal5 $x $cc_y [expr {$cc_side + 1.2}] [expr {$cc_side + 1.2}]
    centred mimcap $x $cc_y $cc_side $cc_side
    centred mimcapcontact $x $cc_y [expr {$cc_side - 0.4}] [expr {$cc_side - 0.4}]

    # top plate through TopMetal1, bottom plate through a metal5 tab
    set xt [expr {$x + $side * 2.0}]
    set xb [expr {$x - $side * 2.0}]
    rect metal6 [expr {$xt - 0.9}] [expr {$cc_y + $cc_side / 2 - 1.5}] [expr {$xt + 0.9}] [expr {$cc_landing + 0.9}]
    centred metal5 $xt $cc_landing 0.9 0.9
    centred via5 $xt $cc_landing 0.8 0.8
    rect metal5 [expr {$xb - 0.45}] [expr {$cc_y + $cc_side / 2}] [expr {$xb + 0.45}] [expr {$cc_landing + 0.45}]
    foreach xd [list $xt $xb] net [list $top $bottom] {
        stack $xd $cc_landing 4 5
        rect metal4 [expr {$xd - 0.3}] $cc_landing [expr {$xd + 0.3}] [expr {$if_y($net) + 0.1}]
        centred via3 $xd $if_y($net) 0.3 0.2
    }
    set far [expr {$side * ($cc_x + 2.5)}]
    set near [expr {-$side * (29 * $unit_pitch + 0.5)}]
    foreach net [list $top $bottom] {
        rect metal3 [expr {min($far, $near)}] [expr {$if_y($net) - 0.1}] \
            [expr {max($far, $near)}] [expr {$if_y($net) + 0.1}]
        pin $net metal3 [expr {$far - $side * 0.3}] $if_y($net)
    }
}

# OUTPUT
select top cell
puts "switch_core bounding box (um): [box values]"
file mkdir build/gds
gds write build/gds/switch_core.gds
quit -noprompt
