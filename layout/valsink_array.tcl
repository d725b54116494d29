# ----------------------------------------------------------------------------
# valsink_array.tcl    mirror array layout and its geometry record
# ----------------------------------------------------------------------------
# Magic writes into the folder it runs in, so make runs it in build/layout.
# Lengths are in um. Tiles are drawn in their own x (x = 0 at the tile's outer
# side); tiles right of the centre are mirrored.

# ============================================================================
# Floorplan
# ============================================================================
set pitch        15.0     ;# tile pitch
set columns      52       ;# tiles in a row, dummies and centre included
set centre_left  25       ;# left centre column; the right one is 26
set finger_gap   6.0      ;# inner finger end to the array's centre line
set finger_w     100.0
set pad_offset   50.075   ;# device centre to the gate pads' inner edge

# device centres and strips, tile x
set x_prot       1.3
set x_casc       5.4
set x_tap        9.1
set x_main       12.2
set x_half       11.51    ;# single main finger of a centre tile
set prot_strips  {0.86 1.74}
set casc_strips  {3.33 4.71 6.09 7.47}
set main_strips  {10.82 12.2 13.58}
set half_strips  {10.82 12.2}
set main_fingers {11.51 12.89}

# bands along a finger, measured from its inner end
set vss_bands    {{0.5 13.5} {43.5 56.5} {86.5 99.5}}
set led_bands    {{16.0 41.0} {59.0 84.0}}

# gate lines (M3), from the pads outward: vss gate vcasc vdd
set line_nets    {vss gate vcasc vdd}
set line_w       1.5
set line_gap     1.0
set line_clear   1.035
set middle_lines {vss {3.1 4.6} gate {0.55 2.05} vcasc {-2.05 -0.55} vdd {-4.6 -3.1}}

# TopMetal2 grid: stripes over the VSS bands, cross straps at every column
set stripes      {{-3.0 22.0} {35.5 64.5} {78.0 106.0}}
set cross_w      8.0
set grid_edge    12.0

# VSS exit on the outer stripe of row 1, as a column index
set exit_column  15

# VSS stack regions, tile x
set via3_half    0.55     ;# via3 and via4 regions, 1.1 wide over a source strip
set via5_half    0.5
set via6_main    {10.27 14.13}
set via6_half    {9.87 11.77}
set plate_main   {8.6 14.18}
set plate_half   {8.6 11.37}
set plate_dummy  {0.56 14.18}
set tm1_main     {9.8 14.3}
set tm1_half     {9.8 11.8}

# LED buses (TopMetal1) and their joiners at the array's ends
set led_joiner_w 15.0

# ============================================================================
# Helpers
# ============================================================================
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {set t $x0; set x0 $x1; set x1 $t}
    if {$y0 > $y1} {set t $y0; set y0 $y1; set y1 $t}
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc port_label {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# A net name on an inner net, no port: it gives a probe a fixed name in the
# extracted netlist, where the channel units are otherwise alike.
proc net_label {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# Cut count of a via region along one side, as the kit's GDS output arrays
# them: regions that hold a 1.42 um square of via1 to via4 use the wide pitch.
array set cut_rule {
    via1 {0.005 0.19 0.22 0.29}  via2 {0.005 0.19 0.22 0.29}
    via3 {0.005 0.19 0.22 0.29}  via4 {0.005 0.19 0.22 0.29}
    via5 {0.1 0.42 0.42 0.42}    via6 {0.5 0.9 1.06 1.06}
}

proc cuts {layer width height} {
    lassign $::cut_rule($layer) border size space wide
    if {$width > 1.42 && $height > 1.42} {set space $wide}
    set count 1
    foreach side [list $width $height] {
        set count [expr {$count * int(floor(($side - 2*$border + $space) / ($size + $space) + 1e-6))}]
    }
    return $count
}

# Paint a via region and give its cut count.
proc via {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    return [cuts $layer [expr {abs($x1 - $x0)}] [expr {abs($y1 - $y0)}]]
}

# Geometry record
set record {}
proc note {args} {
    lappend ::record [join $args " "]
}

# Absolute x of a tile x in a column; tiles right of the centre are mirrored.
proc ax {column x} {
    if {$column <= $::centre_left} {
        return [expr {$::pitch * $column + $x}]
    }
    return [expr {$::pitch * ($column + 1) - $x}]
}

# Absolute y of a distance from a row's inner finger end.
proc ay {row distance} {
    set y [expr {$::finger_gap + $distance}]
    return [expr {$row == 1 ? $y : -$y}]
}

proc device_y {row} {
    return [ay $row [expr {$::finger_w / 2.0}]]
}

# Gate line span in y: the middle group is shared by both rows.
proc line_span {net where} {
    if {$where eq "middle"} {
        return [dict get $::middle_lines $net]
    }
    set index [lsearch $::line_nets $net]
    set near [expr {$::finger_gap + $::finger_w + 0.37 + $::line_clear + $index * ($::line_w + $::line_gap)}]
    set far [expr {$near + $::line_w}]
    return [expr {$where eq "top" ? [list $near $far] : [list [expr {-$far}] [expr {-$near}]]}]
}

# One kit device centred at (x, y), fingers standing vertically.
proc device {name length fingers x y} {
    set width [expr {$fingers * ($length + 0.38) + 0.3}]
    box values [snap [expr {$x - $width/2.0}]]um [snap [expr {$y - 50.37}]]um \
        [snap [expr {$x - $width/2.0}]]um [snap [expr {$y - 50.37}]]um
    magic::gencell sg13g2::sg13_hv_nmos $name w $::finger_w l $length nf $fingers guard 0
}

# ============================================================================
# Tile roles
# ============================================================================
# Row 1 runs A B B A from each end towards the centre; row 2 is its complement.
proc role {row column} {
    if {$column == 0 || $column == $::columns - 1} {return dummy}
    if {$column == $::centre_left} {return [expr {$row == 1 ? "sense" : "rep"}]}
    if {$column == $::centre_left + 1} {return [expr {$row == 1 ? "rep_half" : "sense_half"}]}
    set index [expr {$column <= $::centre_left ? $column - 1 : $::columns - 2 - $column}]
    set first [lindex {a b b a} [expr {$index % 4}]]
    if {$row == 2} {set first [expr {$first eq "a" ? "b" : "a"}]}
    return $first
}

# ============================================================================
# Start
# ============================================================================
load valsink_array
cellname delete (UNNAMED)
select top cell

set count_a 0
set count_b 0
set count_d 0

# ============================================================================
# Tiles
# ============================================================================
foreach row {1 2} {
    set yc [device_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set kind [role $row $column]
        set half [expr {$kind in {sense rep sense_half rep_half}}]

        # unit name
        switch $kind {
            a        {set unit a[incr count_a]}
            b        {set unit b[incr count_b]}
            dummy    {set unit d[incr count_d]}
            sense    -
            sense_half {set unit sense}
            rep      -
            rep_half {set unit rep}
        }
        set group [expr {$kind in {sense sense_half} ? "sense" : ($kind in {rep rep_half} ? "rep" : $kind)}]
        set tag "${unit}_r${row}"

        # devices
        device ${tag}_prot 0.5 1 [ax $column $x_prot] $yc
        device ${tag}_casc 1 3 [ax $column $x_casc] $yc
        if {$half} {
            device ${tag}_main 1 1 [ax $column $x_half] $yc
            set fingers [list $x_half]
            set sources [list [lindex $half_strips 0]]
        } else {
            device ${tag}_main 1 2 [ax $column $x_main] $yc
            set fingers $main_fingers
            set sources [list [lindex $main_strips 0] [lindex $main_strips 2]]
        }
        foreach finger $fingers {
            note finger $group $unit [format %.3f [ax $column $finger]] [format %.3f $yc]
        }

        # substrate tap
        set xt [ax $column $x_tap]
        rect hvpsd [expr {$xt - 0.25}] [ay $row 0] [expr {$xt + 0.25}] [ay $row $finger_w]
        rect metal1 [expr {$xt - 0.15}] [ay $row 0.05] [expr {$xt + 0.15}] [ay $row [expr {$finger_w - 0.05}]]
        rect hvpsc [expr {$xt - 0.08}] [ay $row 0.15] [expr {$xt + 0.08}] [ay $row [expr {$finger_w - 0.15}]]

        set tm1 [expr {$half ? $tm1_half : $tm1_main}]
        set v6 [expr {$half ? $via6_half : $via6_main}]
        set grid_x($column) [ax $column [expr {([lindex $v6 0] + [lindex $v6 1]) / 2.0}]]

        # strips on VSS in this tile
        set dead {}
        if {$kind eq "dummy"} {
            set dead [concat $prot_strips $casc_strips $main_strips]
        } elseif {$kind in {sense_half rep_half}} {
            set dead [concat $prot_strips $casc_strips]
        }

        # ------------------------------------------------------------------
        # VSS bands: plate, stack to TopMetal2
        # ------------------------------------------------------------------
        set band 0
        foreach span $vss_bands {
            incr band
            lassign $span d0 d1
            set y0 [ay $row $d0]
            set y1 [ay $row $d1]
            set node "$unit.r$row.v$band"
            set grid "g.r$row.v$band.c$column"

            if {$kind eq "dummy"} {
                set plate $plate_dummy
            } elseif {$kind in {sense_half rep_half}} {
                set plate [list [lindex $plate_dummy 0] [lindex $plate_half 1]]
            } elseif {$half} {
                set plate $plate_half
            } else {
                set plate $plate_main
            }
            rect metal3 [ax $column [lindex $plate 0]] $y0 [ax $column [lindex $plate 1]] $y1
            set upper [expr {$half ? $plate_half : $plate_main}]
            foreach layer {metal4 metal5} {
                rect $layer [ax $column [lindex $upper 0]] $y0 [ax $column [lindex $upper 1]] $y1
            }

            # tap and dead strips
            rect via1 [expr {$xt - 0.1}] $y0 [expr {$xt + 0.1}] $y1
            rect via2 [expr {$xt - 0.1}] $y0 [expr {$xt + 0.1}] $y1
            foreach strip $dead {
                set xs [ax $column $strip]
                rect via2 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] $y1
            }

            # source strips
            set strip_index 0
            foreach strip $sources {
                incr strip_index
                set xs [ax $column $strip]
                set n2 [via via2 [expr {$xs - 0.1}] $y0 [expr {$xs + 0.1}] $y1]
                set n3 [via via3 [expr {$xs - $via3_half}] $y0 [expr {$xs + $via3_half}] $y1]
                set n4 [via via4 [expr {$xs - $via3_half}] $y0 [expr {$xs + $via3_half}] $y1]
                set n5 [via via5 [expr {$xs - $via5_half}] $y0 [expr {$xs + $via5_half}] $y1]
                set strip_node "$unit.r$row.s$strip_index"
                note via $strip_node.m2 $node.m3 Via2 $n2
                note via $node.m3 $node.m4 Via3 $n3
                note via $node.m4 $node.m5 Via4 $n4
                note via $node.m5 $node.tm1 TopVia1 $n5
            }
            rect metal6 [ax $column [lindex $tm1 0]] [ay $row [expr {$d0 - 0.4}]] \
                [ax $column [lindex $tm1 1]] [ay $row [expr {$d1 + 0.4}]]
            set n6 [via via6 [ax $column [lindex $v6 0]] $y0 [ax $column [lindex $v6 1]] $y1]
            note via $node.tm1 $grid TopVia2 $n6
        }

        # source strips: the kit cell's Via1 runs the whole finger; every unit
        # has two source strips, the centre units one in each row
        set strip_index 0
        foreach strip $sources {
            incr strip_index
            set strip_node "$unit.r$row.s$strip_index"
            note via $strip_node $strip_node.m2 Via1 [cuts via1 0.2 99.85]
            if {$kind ne "dummy"} {
                note source $group $unit $strip_node 0.5
            }
        }

        # ------------------------------------------------------------------
        # LED bands: internal straps, LED stack
        # ------------------------------------------------------------------
        if {$kind ni {dummy sense_half rep_half}} {
            set drain_main [expr {$half ? [lindex $half_strips 1] : [lindex $main_strips 1]}]
            set nm_strips [list [lindex $casc_strips 1] [lindex $casc_strips 3] $drain_main]
            set nc_strips [list [lindex $prot_strips 1] [lindex $casc_strips 0] [lindex $casc_strips 2]]
            set band 0
            foreach span $led_bands {
                incr band
                lassign $span d0 d1
                for {set step 0} {$d0 + 2.0*$step + 1.0 <= $d1} {incr step} {
                    set s0 [expr {$d0 + 2.0*$step}]
                    set s1 [expr {$s0 + 1.0}]
                    set strips [expr {$step % 2 ? $nc_strips : $nm_strips}]
                    set first [lindex $strips 0]
                    set last [lindex $strips end]
                    rect metal3 [ax $column [expr {$first - 0.3}]] [ay $row $s0] \
                        [ax $column [expr {$last + 0.3}]] [ay $row $s1]
                    foreach strip $strips {
                        set xs [ax $column $strip]
                        rect via2 [expr {$xs - 0.1}] [ay $row $s0] [expr {$xs + 0.1}] [ay $row $s1]
                    }
                    # the enable bench reads the stack of unit a1 through these
                    if {$unit eq "a1" && $row == 1 && $band == 1 && $step < 2} {
                        net_label [expr {$step % 2 ? "xa1_nc" : "xa1_nm"}] metal3 \
                            [ax $column [expr {($first + $last) / 2.0}]] [ay $row [expr {$s0 + 0.5}]]
                    }
                }

                # LED drain up to its bus
                if {($kind eq "a" && $band == 1) || ($kind eq "b" && $band == 2)} {
                    set xd [ax $column [lindex $prot_strips 0]]
                    set y0 [ay $row [expr {$d0 + 0.5}]]
                    set y1 [ay $row [expr {$d1 - 0.5}]]
                    rect metal3 [expr {$xd - 0.2}] $y0 [expr {$xd + 0.2}] $y1
                    rect via2 [expr {$xd - 0.1}] $y0 [expr {$xd + 0.1}] $y1
                    rect via3 [expr {$xd - 0.1}] $y0 [expr {$xd + 0.1}] $y1
                    rect metal4 [expr {$xd - 0.5}] $y0 [expr {$xd + 0.5}] $y1
                    rect via4 [expr {$xd - 0.5}] $y0 [expr {$xd + 0.5}] $y1
                    rect via5 [expr {$xd - 0.5}] $y0 [expr {$xd + 0.5}] $y1
                }
            }
        }

        # ------------------------------------------------------------------
        # Centre tiles: sense and replica drains
        # ------------------------------------------------------------------
        if {$half} {
            # main drain: M3 and M4 along the finger, out through the inner end
            set xd [ax $column [lindex $half_strips 1]]
            rect metal3 [expr {$xd - 0.2}] [ay $row 0.03] [expr {$xd + 0.2}] [ay $row 99.97]
            rect via2 [expr {$xd - 0.1}] [ay $row 0.1] [expr {$xd + 0.1}] [ay $row 99.9]
            rect via3 [expr {$xd - 0.1}] [ay $row 0.1] [expr {$xd + 0.1}] [ay $row 99.9]
            rect metal4 [expr {$xd - 0.5}] [ay $row 0.03] [expr {$xd + 0.5}] [ay $row 99.97]
            set main_drain($row,$column) $xd
        }
        if {$kind in {sense rep}} {
            # protection drain: M4 line out through the outer end to its port
            set xd [ax $column [lindex $prot_strips 0]]
            rect metal3 [expr {$xd - 0.2}] [ay $row 0.03] [expr {$xd + 0.2}] [ay $row 99.97]
            rect via2 [expr {$xd - 0.1}] [ay $row 0.1] [expr {$xd + 0.1}] [ay $row 99.9]
            rect via3 [expr {$xd - 0.1}] [ay $row 0.1] [expr {$xd + 0.1}] [ay $row 99.9]
            set top [ay $row [expr {$finger_w + 0.37 + $line_clear + 4*$line_w + 3*$line_gap + 1.0}]]
            rect metal4 [expr {$xd - 0.5}] [ay $row 0.03] [expr {$xd + 0.5}] $top
            port_label [expr {$kind eq "sense" ? "sd" : "rd"}] metal4 $xd [expr {$top + ($row == 1 ? -0.5 : 0.5)}]
        }

        # ------------------------------------------------------------------
        # Gate stubs to the lines, both finger ends
        # ------------------------------------------------------------------
        set gates {}
        set dummy_all [expr {$kind eq "dummy"}]
        set dummy_stack [expr {$dummy_all || $kind in {sense_half rep_half}}]
        lappend gates [list $x_prot 0.28 [expr {$dummy_stack ? "vss" : "vdd"}]]
        foreach finger {4.02 5.4 6.78} {
            lappend gates [list $finger 0.78 [expr {$dummy_stack ? "vss" : "vcasc"}]]
        }
        foreach finger $fingers {
            lappend gates [list $finger 0.78 [expr {$dummy_all ? "vss" : "gate"}]]
        }
        foreach end {inner outer} {
            foreach gate $gates {
                lassign $gate xg width net
                set x0 [expr {[ax $column $xg] - $width/2.0}]
                set x1 [expr {$x0 + $width}]
                if {$end eq "inner"} {
                    set pad [ay $row [expr {50.0 - $pad_offset}]]
                    lassign [line_span $net middle] y0 y1
                } else {
                    set pad [ay $row [expr {$finger_w + $pad_offset - 50.0}]]
                    lassign [line_span $net [expr {$row == 1 ? "top" : "bottom"}]] y0 y1
                }
                set far [expr {$pad > ($y0 + $y1) / 2.0 ? $y0 : $y1}]
                rect metal2 $x0 $pad $x1 $far
                set xg [ax $column $xg]
                rect metal2 [expr {min($x0, $xg - 0.2)}] $y0 [expr {max($x1, $xg + 0.2)}] $y1
                rect via2 $x0 $y0 $x1 $y1
            }
        }
    }
}

# ============================================================================
# Gate lines (M3) and their end straps (M4)
# ============================================================================
set x_left  -11.0
set x_right [expr {$pitch * $columns + 11.0}]
set index 0
foreach net $line_nets {
    foreach where {top middle bottom} {
        lassign [line_span $net $where] y0 y1
        rect metal3 $x_left $y0 $x_right $y1
    }
    lassign [line_span $net bottom] bottom
    lassign [line_span $net top] - top

    foreach x0 [list [expr {-2.0 - 2.5*$index}] [expr {$pitch * $columns + 0.5 + 2.5*$index}]] {
        set x1 [expr {$x0 < 0 ? $x0 - 1.5 : $x0 + 1.5}]
        rect metal4 $x0 $bottom $x1 $top
        foreach where {top middle bottom} {
            lassign [line_span $net $where] y0 y1
            rect via3 $x0 $y0 $x1 $y1
        }
        if {$net eq "vss"} {
            # dummy gates reach the grid through the middle stripes
            foreach row {1 2} {
                set ya [ay $row 43.5]
                set yb [ay $row 56.5]
                set xa [expr {($x0 + $x1) / 2.0 - 0.95}]
                set xb [expr {$xa + 1.9}]
                rect metal5 $xa $ya $xb $yb
                rect via4 $x0 $ya $x1 $yb
                rect via5 $xa $ya $xb $yb
                rect metal6 [expr {$xa - 0.4}] [expr {min($ya, $yb) - 0.4}] [expr {$xb + 0.4}] [expr {max($ya, $yb) + 0.4}]
                rect via6 $xa $ya $xb $yb
            }
        } elseif {$x0 < 0} {
            port_label $net metal4 [expr {($x0 + $x1) / 2.0}] 0.0
        }
    }
    incr index
}

# ============================================================================
# Sense and replica main drains across the centre
# ============================================================================
# Sense fingers sit at the left centre of row 1 and the right centre of row 2,
# the replica's the other way round. The sense joins on Metal5 at the centre
# line and the replica on TopMetal1 around it, so the two cross.
set xl $main_drain(1,$centre_left)
set xr $main_drain(1,[expr {$centre_left + 1}])
set inner [expr {$finger_gap + 0.03}]
rect metal4 [expr {$xl - 0.5}] -0.5 [expr {$xl + 0.5}] $inner
rect metal4 [expr {$xr - 0.5}] [expr {-$inner}] [expr {$xr + 0.5}] 0.5
rect metal5 [expr {$xl - 0.5}] -0.5 [expr {$xr + 0.5}] 0.5
rect via4 [expr {$xl - 0.5}] -0.5 [expr {$xl + 0.5}] 0.5
rect via4 [expr {$xr - 0.5}] -0.5 [expr {$xr + 0.5}] 0.5

rect metal4 [expr {$xr - 0.5}] 2.5 [expr {$xr + 0.5}] $inner
rect metal4 [expr {$xl - 0.5}] [expr {-$inner}] [expr {$xl + 0.5}] -2.5
set xm [expr {($xl + $xr) / 2.0}]
foreach {xv yv} [list $xr 3.0 $xl -3.0] {
    rect via4 [expr {$xv - 0.5}] [expr {$yv - 0.5}] [expr {$xv + 0.5}] [expr {$yv + 0.5}]
    rect metal5 [expr {$xv - 0.5}] [expr {$yv - 0.5}] [expr {$xv + 0.5}] [expr {$yv + 0.5}]
    rect via5 [expr {$xv - 0.5}] [expr {$yv - 0.5}] [expr {$xv + 0.5}] [expr {$yv + 0.5}]
    rect metal6 [expr {min($xm, $xv) - 0.95}] [expr {$yv - 0.95}] [expr {max($xm, $xv) + 0.95}] [expr {$yv + 0.95}]
}
rect metal6 [expr {$xm - 0.95}] -3.95 [expr {$xm + 0.95}] 3.95

# ============================================================================
# LED buses (TopMetal1)
# ============================================================================
set array_w [expr {$pitch * $columns}]
set led_x0 [expr {-15.0 - $led_joiner_w}]
set led_x1 [expr {$array_w + 15.0 + $led_joiner_w}]
lassign [lindex $led_bands 0] d0 d1
foreach row {1 2} {
    rect metal6 $led_x0 [ay $row $d0] $array_w [ay $row $d1]
}
rect metal6 $led_x0 [ay 2 $d1] [expr {$led_x0 + $led_joiner_w}] [ay 1 $d1]
port_label led1 metal6 [expr {$led_x0 + $led_joiner_w / 2.0}] 0.0
lassign [lindex $led_bands 1] d0 d1
foreach row {1 2} {
    rect metal6 0.0 [ay $row $d0] $led_x1 [ay $row $d1]
}
rect metal6 [expr {$led_x1 - $led_joiner_w}] [ay 2 $d1] $led_x1 [ay 1 $d1]
port_label led2 metal6 [expr {$led_x1 - $led_joiner_w / 2.0}] 0.0

# ============================================================================
# VSS grid (TopMetal2)
# ============================================================================
# Stripes stay under 30 um and the gaps between them and the cross straps are
# the slots (Slt.c); the record uses the stripes' own widths.
set gx0 [expr {-$grid_edge}]
set gx1 [expr {$array_w + $grid_edge}]
foreach row {1 2} {
    set band 0
    foreach stripe $stripes {
        incr band
        lassign $stripe d0 d1
        rect metal7 $gx0 [ay $row $d0] $gx1 [ay $row $d1]
        set stripe_y($row,$band) [expr {([ay $row $d0] + [ay $row $d1]) / 2.0}]
        set stripe_w($band) [expr {$d1 - $d0}]
    }
}
set grid_top [ay 1 [lindex $stripes end 1]]

# cross straps; the two centre ones merge into one
set merged_w [expr {$grid_x([expr {$centre_left + 1}]) - $grid_x($centre_left) + $cross_w}]
for {set column 0} {$column < $columns} {incr column} {
    set width $cross_w
    if {$column == $centre_left || $column == $centre_left + 1} {set width [expr {$merged_w / 2.0}]}
    if {$column != $centre_left + 1} {
        set x0 [expr {$grid_x($column) - $cross_w/2.0}]
        set x1 [expr {$grid_x($column) + $cross_w/2.0}]
        if {$column == $centre_left} {
            set x1 [expr {$grid_x([expr {$column + 1}]) + $cross_w/2.0}]
        }
        rect metal7 $x0 [expr {-$grid_top}] $x1 $grid_top
    }

    foreach row {1 2} {
        foreach band {1 2} {
            set next [expr {$band + 1}]
            note wire g.r$row.v$band.c$column g.r$row.v$next.c$column TopMetal2 \
                [format %.3f [expr {abs($stripe_y($row,$next) - $stripe_y($row,$band))}]] [format %.3f $width]
        }
    }
    note wire g.r1.v1.c$column g.r2.v1.c$column TopMetal2 \
        [format %.3f [expr {$stripe_y(1,1) - $stripe_y(2,1)}]] [format %.3f $width]

    if {$column > 0} {
        set previous [expr {$column - 1}]
        foreach row {1 2} {
            foreach band {1 2 3} {
                note wire g.r$row.v$band.c$previous g.r$row.v$band.c$column TopMetal2 \
                    [format %.3f [expr {$grid_x($column) - $grid_x($previous)}]] [format %.3f $stripe_w($band)]
            }
        }
    }
}

# exit
note exit g.r1.v3.c$exit_column
port_label vss metal7 $grid_x($exit_column) [expr {$grid_top - 1.0}]

# ============================================================================
# Save
# ============================================================================
select top cell
writeall force
gds write valsink_array.gds

set handle [open valsink_array.geom w]
puts $handle "# valsink_array geometry record, written by valsink_array.tcl"
puts $handle [join $record "\n"]
close $handle
puts "SAVED valsink_array"
quit -noprompt
