# ==============================================================================
# core.tcl                   layout of the ota and bias cells
# ==============================================================================

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

# The sizes and nets come from the table that the schematic generator reads,
# so both views change with one edit and LVS compares them.
set table [file normalize [file join [file dirname [info script]] .. xschem gen core_devices.txt]]

# n, p, or r for a resistor
proc polarity {model} {
    return [string index $model 0]
}

# table rows by name: cell, model, W, L, units, drain, gate, source, bulk
proc read_devices {path} {
    set f [open $path]
    set lines [split [read $f] "\n"]
    close $f
    set devices [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        set where "$path:$line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} continue
        if {[lindex $fields 0] eq "section"} continue
        if {[llength $fields] < 11} {error "$where: expected 10 columns and a reason"}
        lassign $fields cell name model w l units drain gate source bulk
        if {![regexp {^(nfet|pfet)_01v8(_lvt|_hvt)?$|^res_high_po$} $model]} {
            error "$where: unknown model $model"
        }
        foreach value [list $w $l] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$where: W and L must be positive numbers, got $w and $l"
            }
        }
        if {![string is digit -strict $units] || $units < 1} {
            error "$where: units must be a positive integer, got $units"
        }
        if {($gate eq "-") != ([polarity $model] eq "r")} {
            error "$where: a resistor and only a resistor has - for its gate"
        }
        if {[dict exists $devices $name]} {error "$where: $name is listed twice"}
        dict set devices $name [list $cell $model $w $l $units $drain $gate $source $bulk]
    }
    if {[dict size $devices] == 0} {error "$path: no devices"}
    return $devices
}

set devices [read_devices $table]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Each cell gives its ports, its nets in the order of their metal3 spines from
# left to right, its nets in the order of their tracks from the devices out,
# and its rows from the bottom. A row is the side its drain and source tracks
# take (up or down) and its guard-ringed groups. A group holds one model on one
# bulk net, to which its ring ties the well or substrate. D is a dummy of its
# nearest unit's size, with every terminal on the bulk net. The input row is
# one n-well on vw, refilled in reset and held in the transfer, apart from the
# vdd well. The two halves of the OTA are kept apart, and the nets that set the
# loop's second poles get the shortest straps. The power-down headers Mena and
# Menb flank the shunt group, because sa and sb lie inside the shunt loops.
set cells {
    ota {vdd vss inp inn out nb pb vw pd pd_n} {
        vw_4 vw_12 xa ya ha r7 r3 s1 ka fa g3 vss inp nb nd out pd pb pd_n inn vdd g4 fb kb s2 r4 r8 hb yb xb vw vw_8
    } {
        sa sb g3 vss vdd g4 fa fb s1 nd s2 ha hb r3 r4 r7 r8 ka kb ya yb xa xb out inp inn nb pb pd pd_n
    } {
        up   {{D R7_1 R3_1 R4_1 R8_1 R7_2 R3_2 R4_2 R8_2 R7_3 R3_3 R4_3 R8_3 D}}
        down {{D Pm P1 P1 Pm Mu1 P2 P2 Mu1 D}}
        down {{D Md1 Nd Nd Md1 D}}
        down {{D M7 M3 M4 M8 D}}
        down {{D M5 M19 M20 M6 M6 M20 M19 M5 D} {D Mta Mtb Mtb Mta D}}
        down {{D Ma Mb M1 M2 M2 M1 Mb Ma D}}
        down {{D Mena Mena D} {D Msa Msb Msb Msa D} {D Menb Menb D}}
        down {{D Mps1 D} {D Mqa Mqb D} {D Mps2 D}}
        down {{D Mka1 Mkb1 Mkb2 Mka2 Mka3 Mkb3 D}}
        down {{D Rka_1 Rkb_1 Rka_2 Rkb_2 Rka_3 Rkb_3 Rka_4 Rkb_4 D}}
        up   {{Mwc1 Mwc2 Mwc3 Mwc4}}
        up   {{Mwc5 Mwc6 Mwc7 Mwc8}}
        up   {{Mwr1 Mwr2 Mwr3 Mwr4}}
        up   {{Mwr5 Mwr6 Mwr7 Mwr8}}
        up   {{Mwr9 Mwr10 Mwr11 Mwr12}}
        up   {{Mwr13 Mwr14 Mwr15 Mwr16}}
    }
    bias {vdd vss iref nb pb pd pd_n} {
        rnb rn iref pd vss nb vdd pd_n pb
    } {
        iref pb nb rnb rn vss vdd pd pd_n
    } {
        up   {{D Rnb_1 Rn_1 Rnb_2 Rn_2 Rnb_3 Rn_3 Rnb_4 Rn_4 Rnb_5 Rn_5 Rnb_6 Rn_6 Rf Rn_7 D}}
        down {{D Mnb1 Mn1 Mnb2 D} {D Mpdi_n Mpdr Mpdn D}}
        up   {{D Mp1 D} {D Mpdi_p D}}
    }
}

# ------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------

set finger_space 1.25   ;# unit pitch less L, keeps the implants of units apart
set ring_space   0.5    ;# device to guard ring contact edge
set group_space  1.0    ;# guard ring to guard ring
set row_space    0.6    ;# last track of a row to the first of the next
set track_pitch  0.6
set track_width  0.3
set track_space  0.5    ;# guard ring to first track
set strap_width  0.26
set spine_pitch  1.0
set spine_width  0.4
set well_space   1.27   ;# n-well to n-well
set well_margin  0.2    ;# n-well past an n+ guard ring, over the kit's 0.18

# Single-finger geometry of the kit's generator with the gate contact below:
# source and drain contacts at L/2 + 0.145 from the gate centre, diffusion
# centre above the cell origin, gate contact below the diffusion.
set diff_offset  {n 0.155 p 0.18}
set gate_drop    {n 0.275 p 0.32}
set cell_below   0.505
set cell_above   0.31

# The kit's res_high_po_0p35 piece: implant 1.27 um wide, ends 2.28 um past
# the body, end contacts centred 1.0 um past it. Pieces abut at their implant.
set res_pitch    1.27
set res_end      2.28
set res_head     1.0

proc pitch {model l pieces} {
    global finger_space res_pitch
    if {[polarity $model] eq "r"} {
        return [expr {$pieces * $res_pitch}]
    }
    return [expr {$l + $finger_space}]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc rail {model} {
    return [expr {[polarity $model] eq "p" ? "vdd" : "vss"}]
}

# Every cell gets device cells of its own: Magic left the implant out of a
# resistor cell that it wrote a second time, into the second cell's GDS.
proc device_cell {cell model w l} {
    global drawn
    set name [string map {. p} [format %s_%s_w%g_l%g $cell $model $w $l]]
    if {![info exists drawn($name)]} {
        load $name
        box values 0 0 0 0
        set p [sky130::sky130_fd_pr__${model}_defaults]
        if {[polarity $model] eq "r"} {
            set keys [list l $l guard 0]
        } else {
            set keys [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        }
        foreach {key value} $keys {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${model}_draw $p
        save $name
        set drawn($name) 1
    }
    return $name
}

proc guard_ring {model cx cy gw gh} {
    set p [dict merge $sky130::ruleset {viagl 100}]
    if {[rail $model] eq "vss"} {
        dict set p plus_diff_type psd
        dict set p plus_contact_type psc
        dict set p sub_type psub
    } else {
        dict set p plus_diff_type nsd
        dict set p plus_contact_type nsc
        dict set p sub_type nwell
    }
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    sky130::guard_ring $gw $gh $p
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_cell {cell ports order near rows} {
    global devices finger_space ring_space group_space row_space track_pitch \
        track_width track_space strap_width spine_pitch spine_width \
        diff_offset gate_drop cell_below cell_above res_pitch res_end res_head \
        well_space well_margin

    # devices of this cell: layout model, unit W and L, pieces, terminals, bulk
    dict for {name device} $devices {
        lassign $device device_cell model w l units drain gate source bulk
        if {$device_cell ne $cell} continue
        if {[polarity $model] eq "r"} {
            if {$units % 2} {error "$name: a resistor needs an even number of pieces"}
            if {$w != 0.35} {error "$name: only res_high_po 0.35 um pieces are drawn here"}
            set model [string map {. p} [format %s_%.2f $model $w]]
            set dev($name) [list $model $w [expr {double($l) / $units}] $units [list $drain $source] $bulk]
        } else {
            set dev($name) [list $model [expr {double($w) / $units}] $l 1 [list $drain $gate $source] $bulk]
        }
    }

    # Units of every group, checked against the table. A group holds one model
    # on one bulk net, and a dummy takes the size of its nearest unit.
    set plan {}
    foreach {side row} $rows {
        set row_groups {}
        foreach pattern $row {
            set model ""
            foreach name $pattern {
                if {$name eq "D"} continue
                if {![info exists dev($name)]} {error "$cell: $name is not a device of $cell"}
                lassign $dev($name) m - - - - b
                if {$model eq ""} {
                    lassign [list $m $b] model bulk
                } elseif {$m ne $model} {
                    error "$cell: $name is not a $model like the rest of its group"
                } elseif {$b ne $bulk} {
                    error "$cell: $name has its bulk on $b, the rest of its group on $bulk"
                }
            }
            if {$model eq ""} {error "$cell: a group of dummies alone"}

            set sized {}
            foreach name $pattern i [lsearch -all $pattern *] {
                if {$name ne "D"} {lappend sized $i}
            }
            set units {}
            foreach name $pattern i [lsearch -all $pattern *] {
                if {$name ne "D"} {
                    lappend units [lrange $dev($name) 1 4]
                    continue
                }
                set nearest [lindex [lsort -integer -command [list apply {{i a b} {
                    expr {abs($a - $i) - abs($b - $i)}
                }} $i] $sized] 0]
                set tie [expr {[polarity $model] eq "r" ? [list $bulk $bulk] : [list $bulk $bulk $bulk]}]
                lappend units [concat [lrange $dev([lindex $pattern $nearest]) 1 3] [list $tie]]
            }
            lappend row_groups [list $model $bulk $units]
        }
        lappend plan $side $row_groups
    }

    # device cells first, then the cell itself in one piece
    foreach {side row_groups} $plan {
        foreach group $row_groups {
            lassign $group model bulk units
            foreach unit $units {
                lassign $unit w l
                device_cell $cell $model $w $l
            }
        }
    }
    load $cell

    set base 0.0
    set tracks {}
    set wells {}
    foreach {side row_groups} $plan {

        # Each row is laid out upwards from y = 0 and then placed at base,
        # mirrored when its drain and source tracks go down.
        set shapes {}
        set terminals [dict create]
        set row_wells {}

        # nets below (gates) and above (drains, sources) the row, nearest first
        set gate_nets {}
        set side_nets {}
        foreach group $row_groups {
            lassign $group model bulk units
            lappend side_nets $bulk
            foreach unit $units {
                lassign $unit w l pieces nets
                if {[polarity $model] eq "r"} {
                    lappend side_nets {*}$nets
                    continue
                }
                lassign $nets drain gate source
                if {$drain ne $gate} {lappend side_nets $drain}
                lappend side_nets $source
                lappend gate_nets $gate
            }
        }

        # nets left out of the plan go after those in it
        foreach net [concat $gate_nets $side_nets] {
            if {$net ni $near} {lappend near $net}
        }
        set by_plan [list apply {{near a b} {
            expr {[lsearch $near $a] - [lsearch $near $b]}
        }} $near]
        set gate_nets [lreverse [lsort -unique -command $by_plan $gate_nets]]
        set side_nets [lsort -unique -command $by_plan $side_nets]

        # gate tracks
        set track_y [dict create]
        set y 0.4
        foreach net $gate_nets {
            dict set track_y g,$net $y
            set y [expr {$y + $track_pitch}]
        }
        set ring_bottom [expr {$y - $track_pitch + $track_width / 2 + $track_space + 0.085}]
        set diff_bottom [expr {$ring_bottom + 0.085 + $ring_space + $cell_below}]

        # Group widths and the gaps after them. N-wells on different nets
        # are kept a well spacing apart outside their guard rings.
        set widths {}
        set gaps {}
        set previous ""
        foreach group $row_groups {
            lassign $group model bulk units
            set width [expr {2 * $ring_space + 0.17}]
            foreach unit $units {
                lassign $unit w l pieces
                set width [expr {$width + [pitch $model $l $pieces]}]
            }
            lappend widths $width
            set well [expr {[polarity $model] eq "p" ? $bulk : ""}]
            if {$previous ne ""} {
                if {$well ne "" && [lindex $previous 1] ne "" && $well ne [lindex $previous 1]} {
                    lappend gaps [expr {$well_space + 2 * $well_margin}]
                } else {
                    lappend gaps $group_space
                }
            }
            set previous [list $model $well]
        }
        lappend gaps 0
        set row_width [expr {[tcl::mathop::+ {*}$widths] + [tcl::mathop::+ {*}$gaps]}]
        set x [expr {-$row_width / 2.0}]

        # groups: guard ring, units, terminals
        set ring_top $ring_bottom
        foreach group $row_groups gw $widths gap $gaps {
            lassign $group model bulk units
            set kind [polarity $model]

            set top $ring_bottom
            foreach unit $units {
                lassign $unit w l
                if {$kind eq "r"} {
                    set unit_top [expr {$diff_bottom - $cell_below + $l + 2 * $res_end}]
                } else {
                    set unit_top [expr {$diff_bottom + $w + $cell_above}]
                }
                if {$unit_top > $top} {set top $unit_top}
            }
            set top [expr {$top + $ring_space + 0.085}]
            set middle [expr {($top + $ring_bottom) / 2.0}]
            if {$top > $ring_top} {set ring_top $top}
            lappend shapes [list ring $model [expr {$x + $gw / 2.0}] $middle \
                [expr {$gw - 0.17}] [expr {$top - $ring_bottom}]]
            dict lappend terminals $bulk [list [expr {$x + 0.085}] $middle]
            if {$kind eq "p"} {
                lappend row_wells [list $bulk $x [expr {$x + $gw}] [expr {$ring_bottom - 0.085}] \
                    [expr {$top + 0.085}]]
            }

            set left [expr {$x + 0.085 + $ring_space}]
            foreach unit $units {
                lassign $unit w l pieces nets
                set pitch [pitch $model $l $pieces]
                set cx [expr {$left + $pitch / 2.0}]
                set left [expr {$left + $pitch}]
                set cname [device_cell $cell $model $w $l]

                # resistor pieces side by side, joined at alternate ends, with
                # both ends of the resistor at the top
                if {$kind eq "r"} {
                    lassign $nets first last
                    set middle [expr {$diff_bottom - $cell_below + $l / 2.0 + $res_end}]
                    set head [expr {$l / 2.0 + $res_head}]
                    set px [expr {$cx - ($pieces - 1) * $res_pitch / 2.0}]
                    for {set k 0} {$k < $pieces} {incr k} {
                        lappend shapes [list device $cname $px $middle]
                        if {$k < $pieces - 1} {
                            set jy [expr {$k % 2 ? $middle + $head : $middle - $head}]
                            lappend shapes [list rect m1 [expr {$px - 0.13}] [expr {$jy - 0.15}] \
                                [expr {$px + $res_pitch + 0.13}] [expr {$jy + 0.15}]]
                        }
                        if {$k == 0} {dict lappend terminals $first [list $px [expr {$middle + $head}]]}
                        if {$k == $pieces - 1} {dict lappend terminals $last [list $px [expr {$middle + $head}]]}
                        set px [expr {$px + $res_pitch}]
                    }
                    continue
                }

                lassign $nets drain gate source
                set diff_top [expr {$diff_bottom + $w}]
                set origin [expr {$diff_bottom + $w / 2.0 - [dict get $diff_offset $kind]}]
                set pad [expr {$diff_bottom - [dict get $gate_drop $kind]}]
                set side_x [expr {$l / 2.0 + 0.145}]
                lappend shapes [list device $cname $cx $origin]

                # A diode's drain is tied to its gate contact beside it on
                # metal1, so its net needs no track on the drain side.
                set dx [expr {$cx - $side_x}]
                if {$drain eq $gate && $drain ne $bulk} {
                    set hw [expr {$strap_width / 2.0}]
                    lappend shapes [list rect m1 [expr {$dx - $hw}] [expr {$pad - 0.115}] \
                        [expr {$dx + $hw}] [expr {$diff_bottom + 0.1}]]
                    lappend shapes [list rect m1 [expr {$dx - $hw}] [expr {$pad - 0.115}] \
                        $cx [expr {$pad + 0.115}]]
                } else {
                    dict lappend terminals $drain [list $dx $diff_top]
                }
                dict lappend terminals $source [list [expr {$cx + $side_x}] $diff_top]
                dict lappend terminals g,$gate [list $cx $pad]
            }
            set x [expr {$x + $gw + $gap}]
        }

        # drain and source tracks
        set y [expr {$ring_top + 0.085 + $track_space + $track_width / 2}]
        foreach net $side_nets {
            dict set track_y $net $y
            set y [expr {$y + $track_pitch}]
        }
        set height [expr {$y - $track_pitch + $track_width / 2}]

        # straps from every terminal to its track
        set row_tracks {}
        dict for {key ty} $track_y {
            set xs {}
            set hw [expr {$strap_width / 2.0}]
            foreach point [dict get $terminals $key] {
                lassign $point px py
                if {[string match g,* $key]} {
                    lappend shapes [list rect m1 [expr {$px - $hw}] [expr {$ty - 0.18}] [expr {$px + $hw}] $py]
                } else {
                    lappend shapes [list rect m1 [expr {$px - $hw}] [expr {$py - 0.1}] [expr {$px + $hw}] [expr {$ty + 0.18}]]
                }
                lappend shapes [list via via1 $px $ty 0.26]
                lappend xs $px
            }
            set net [string range $key [expr {[string match g,* $key] ? 2 : 0}] end]
            lappend row_tracks [list $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }

        # place the row
        set flip [expr {$side eq "down"}]
        set map [list apply {{base height flip y} {
            expr {$flip ? $base + $height - $y : $base + $y}
        }} $base $height $flip]
        foreach shape $shapes {
            switch [lindex $shape 0] {
                ring {
                    lassign $shape - model cx cy gw gh
                    guard_ring $model $cx [{*}$map $cy] $gw $gh
                }
                device {
                    lassign $shape - cname cx cy
                    box values 0 0 0 0
                    getcell $cname {*}[expr {$flip ? "v" : ""}] child 0 0 parent [um $cx] [um [{*}$map $cy]]
                }
                rect {
                    lassign $shape - layer x1 y1 x2 y2
                    set y1 [{*}$map $y1]
                    set y2 [{*}$map $y2]
                    rect $layer $x1 [tcl::mathfunc::min $y1 $y2] $x2 [tcl::mathfunc::max $y1 $y2]
                }
                via {
                    lassign $shape - type vx vy size
                    via $type $vx [{*}$map $vy] $size
                }
            }
        }
        foreach track $row_tracks {
            lassign $track net ty x1 x2
            lappend tracks [list $net [{*}$map $ty] $x1 $x2]
        }

        # One n-well over each run of neighbouring groups on the same bulk
        # net, enclosing their guard rings.
        set run {}
        foreach well [concat $row_wells [list {}]] {
            if {[llength $run] && ([llength $well] == 0 || [lindex $well 0] ne [lindex $run 0])} {
                lassign $run net x1 x2 y1 y2
                set y1 [{*}$map $y1]
                set y2 [{*}$map $y2]
                lappend wells [list $net [expr {$x1 - $well_margin}] \
                    [expr {[tcl::mathfunc::min $y1 $y2] - $well_margin}] \
                    [expr {$x2 + $well_margin}] [expr {[tcl::mathfunc::max $y1 $y2] + $well_margin}]]
                set run {}
            }
            if {[llength $well] == 0} break
            if {[llength $run] == 0} {
                set run $well
            } else {
                lassign $well net x1 x2 y1 y2
                set run [list $net [lindex $run 1] $x2 [tcl::mathfunc::min [lindex $run 3] $y1] \
                    [tcl::mathfunc::max [lindex $run 4] $y2]]
            }
        }
        set base [expr {$base + $height + $row_space}]
    }

    # spines on metal3, in plan order, for every net with more than one track
    # and every port
    foreach track $tracks {
        lappend net_tracks([lindex $track 0]) $track
    }
    set spined {}
    foreach net [array names net_tracks] {
        if {([llength $net_tracks($net)] > 1 || $net in $ports) && $net ni $order} {
            error "$cell: net $net needs a spine and is not in the plan"
        }
    }
    foreach net $order {
        if {![info exists net_tracks($net)]} continue
        if {[llength $net_tracks($net)] > 1 || $net in $ports} {lappend spined $net}
    }
    foreach net $spined i [lsearch -all $spined *] {
        set spine($net) [expr {($i - ([llength $spined] - 1) / 2.0) * $spine_pitch}]
    }

    # tracks, each reaching its spine
    foreach track $tracks {
        lassign $track net ty x1 x2
        if {[info exists spine($net)]} {
            set x1 [tcl::mathfunc::min $x1 $spine($net)]
            set x2 [tcl::mathfunc::max $x2 $spine($net)]
            via via2 $spine($net) $ty 0.28
        }
        rect m2 [expr {$x1 - 0.3}] [expr {$ty - $track_width / 2}] [expr {$x2 + 0.3}] [expr {$ty + $track_width / 2}]
    }
    foreach net $spined {
        set ys {}
        foreach track $net_tracks($net) {lappend ys [lindex $track 1]}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        set hw [expr {$spine_width / 2.0}]
        rect m3 [expr {$spine($net) - $hw}] $y1 [expr {$spine($net) + $hw}] $y2
        if {$net in $ports} {
            set ly [expr {$y1 + 0.1}]
            box values [um $spine($net)] [um $ly] [um $spine($net)] [um $ly]
            label $net c metal3
        }
    }

    # Wells that neither merge on one net nor keep the well spacing are
    # refused here, before DRC, so that a resize that brings them together
    # fails at once.
    foreach a $wells i [lsearch -all $wells *] {
        foreach b [lrange $wells [expr {$i + 1}] end] {
            lassign $a net_a ax1 ay1 ax2 ay2
            lassign $b net_b bx1 by1 bx2 by2
            set gx [tcl::mathfunc::max [expr {$bx1 - $ax2}] [expr {$ax1 - $bx2}]]
            set gy [tcl::mathfunc::max [expr {$by1 - $ay2}] [expr {$ay1 - $by2}]]
            if {$gx <= 0 && $gy <= 0} {
                if {$net_a ne $net_b} {error "$cell: the n-wells of $net_a and $net_b overlap"}
                continue
            }
            set gap [expr {$gx > 0 && $gy > 0 ? hypot($gx, $gy) : max($gx, $gy)}]
            if {$gap < $well_space - 1e-6} {
                error "$cell: n-wells of $net_a and $net_b [format %.2f $gap] um apart"
            }
        }
    }
    foreach well $wells {
        lassign $well net x1 y1 x2 y2
        rect nwell $x1 $y1 $x2 $y2
    }

    # the kit's guard ring leaves a fixed bounding box behind
    property FIXED_BBOX ""
    save $cell
    gds write $cell
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

# The cells and their device cells go to LAYOUT_DIR, build/layout by default.
set folder build/layout
if {[info exists env(LAYOUT_DIR)]} {set folder $env(LAYOUT_DIR)}
file mkdir $folder
cd $folder

# every unit of the table placed exactly once, before anything is drawn
foreach {cell ports order near rows} $cells {
    foreach {side row} $rows {
        foreach name [concat {*}$row] {
            if {$name ne "D"} {incr placed($name)}
        }
    }
}
dict for {name device} $devices {
    lassign $device cell model w l units
    set want [expr {[polarity $model] eq "r" ? 1 : $units}]
    if {![info exists placed($name)] || $placed($name) != $want} {
        error "$name is placed [expr {[info exists placed($name)] ? $placed($name) : 0}] times, not $want"
    }
}

foreach {cell ports order near rows} $cells {
    draw_cell $cell $ports $order $near $rows
}
quit -noprompt
