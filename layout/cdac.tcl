# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac.tcl
# Every length is in um.

drc off
snap internal
load cdac -silent
source layout/draw.tcl

# ROW BAND
# Heights of the rails (centre and width) and of the wiring tracks. The switches and the phase
# logic share them, so their rails, taps and wells join where the cells abut.

set cdac_rails {
    VSS {0.8 1.0} IN {1.8 0.4} SAMP {5.7 0.4} CONV {6.4 0.4}
    CONV_B {7.8 0.4} SAMP_B {8.5 0.4} VREF {13.6 1.0} VDD {14.7 0.6}
}
set cdac_tracks {
    south 2.5 ncontact 3.8 ngate 4.275 low 4.9 mid 7.1 high 9.2 pgate 9.8 pcontact 10.32 north 12.7
}
set cdac_row_height 15.4

proc row_y {name} {
    global cdac_rails cdac_tracks
    if {[dict exists $cdac_rails $name]} {return [lindex [dict get $cdac_rails $name] 0]}
    return [dict get $cdac_tracks $name]
}

# PRIMITIVES

# Wires are carried half a width past both end points, so they cover the vias placed there.
proc strap {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc vias {x y args} {
    foreach kind $args {via $kind $x $y}
}

# One kit transistor, its gate centred on x and its gate contact on y, north (n) or south (s)
# of the channel.
proc fet {type w l x y gate} {
    set pfet [string match pfet* $type]
    set reach [expr {($pfet ? 0.32 : 0.275) + $w / 2.0}]
    set shift [expr {$pfet ? 0.18 : 0.155}]     ;# channel centre to the generator's origin
    set y0 [expr {$gate eq "n" ? $y - $reach + $shift : $y + $reach - $shift}]
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l nf 1 m 1 \
        guard 0 topc [expr {$gate eq "n"}] botc [expr {$gate eq "s"}] viagate 0]]
    place [string map {. p} cdac_${type}_w${w}_l${l}_$gate] $x $y0 {
        sky130::sky130_fd_pr__${type}_draw $params
    }
}

proc nmos {x w l {flavour ""}} {fet nfet_01v8$flavour $w $l $x [row_y ngate] n}
proc pmos {x w l {flavour ""}} {fet pfet_01v8$flavour $w $l $x [row_y pgate] s}

# source or drain column (side -1 west, 1 east) to height y
proc leg {row x l side y} {
    set column [expr {$x + $side * ($l / 2.0 + 0.145)}]
    strap m1 0.23 $column [row_y ${row}contact] $column $y
    return $column
}

# Two columns joined on a track. The link is as tall as a via1 pad, which would otherwise
# leave a metal 1 notch beside a column. Returns the midpoint.
proc link {row track x1 l1 side1 x2 l2 side2} {
    set y [row_y $track]
    set west [leg $row $x1 $l1 $side1 $y]
    set east [leg $row $x2 $l2 $side2 $y]
    strap m1 0.26 $west $y $east $y
    return [expr {($west + $east) / 2.0}]
}

# shared drain of an NMOS and PMOS pair
proc drains {x l} {
    set column [expr {$x + $l / 2.0 + 0.145}]
    strap m1 0.23 $column [row_y ncontact] $column [row_y pcontact]
    return $column
}

# shared gate, with a contact 0.45 west on track y
proc gates {x {y ""}} {
    strap li 0.17 $x [row_y ngate] $x [row_y pgate]
    if {$y ne ""} {
        strap li 0.17 [expr {$x - 0.45}] $y $x $y
        via mcon [expr {$x - 0.45}] $y
    }
    return [expr {$x - 0.45}]
}

proc tap_strip {kind x1 y1 x2 y2} {
    strap [dict get {psc psd nsc nsd} $kind] 0.41 $x1 $y1 $x2 $y2
    strap $kind 0.17 $x1 $y1 $x2 $y2
    set ext [expr {$y1 == $y2 ? 0.08 : 0.0}]
    rect li [expr {min($x1, $x2) - 0.085 - $ext}] [expr {min($y1, $y2) - 0.165 + $ext}] \
        [expr {max($x1, $x2) + 0.085 + $ext}] [expr {max($y1, $y2) + 0.165 - $ext}]
}

# rails, taps and well
proc rails {width} {
    global cdac_rails cdac_row_height
    dict for {net spec} $cdac_rails {
        lassign $spec y w
        rect m2 0 [expr {$y - $w / 2.0}] $width [expr {$y + $w / 2.0}]
        label_on $net metal2 0.5 $y
    }
    set east [expr {$width - 0.5}]
    foreach {kind net} {psc VSS nsc VDD} {
        set y [row_y $net]
        tap_strip $kind 0.5 $y $east $y
        rect m1 0.4 [expr {$y - 0.2}] [expr {$width - 0.4}] [expr {$y + 0.2}]
        for {set x 0.75} {$x < $east} {set x [expr {$x + 0.75}]} {
            vias $x $y mcon via1
        }
    }
    rect nwell 0 [expr {[row_y pgate] - 0.5}] $width [expr {$cdac_row_height - 0.2}]
}

# metal 3 from the south (s) or north (n) edge to a via at (x, y); a stub with no net is
# labelled by the cell above, where each copy has a net of its own
proc stub {net x y edge {width 0.6}} {
    global cdac_row_height
    set end [expr {$edge eq "s" ? 0.0 : $cdac_row_height}]
    rect m3 [expr {$x - $width / 2.0}] [expr {min($y - 0.19, $end)}] \
        [expr {$x + $width / 2.0}] [expr {max($y + 0.19, $end)}]
    if {$net ne ""} {label_on $net metal3 $x [expr {$edge eq "s" ? 0.3 : $cdac_row_height - 0.3}]}
}

# CDAC_SWITCH

proc draw_cdac_switch {} {
    rails 9.0

    # bit inverter
    nmos 1.9 0.42 0.15
    pmos 1.9 0.42 0.15
    leg n 1.9 0.15 -1 [row_y VSS]
    leg p 1.9 0.15 -1 [row_y VDD]
    set bitb [drains 1.9 0.15]
    gates 1.9
    strap li 0.17 0.75 [row_y low] 1.9 [row_y low]
    vias 0.75 [row_y low] mcon via1 via2
    stub {} 0.75 [row_y low] s     ;# BIT

    # clocked inverter from VREF
    nmos 3.5 0.42 0.15
    pmos 3.5 2 0.15
    nmos 5.1 0.42 0.15
    pmos 5.1 2 0.15
    leg n 3.5 0.15 -1 [row_y VSS]
    via via1 [leg p 3.5 0.15 -1 [row_y VREF]] [row_y VREF]
    link n south 3.5 0.15 1 5.1 0.15 -1
    link p north 3.5 0.15 1 5.1 0.15 -1
    gates 3.5
    strap m1 0.23 $bitb [row_y mid] 3.5 [row_y mid]
    via mcon 3.5 [row_y mid]
    strap li 0.17 5.1 [row_y ngate] 5.1 [row_y CONV]
    vias 5.1 [row_y CONV] mcon via1
    strap li 0.17 5.1 [row_y pgate] 5.1 [row_y CONV_B]
    vias 5.1 [row_y CONV_B] mcon via1

    # tracking gate
    nmos 6.6 1 0.15 _lvt
    pmos 6.6 1 0.35 _lvt
    via via1 [leg n 6.6 0.15 1 [row_y IN]] [row_y IN]
    strap m1 0.26 [leg p 6.6 0.35 1 [row_y north]] [row_y north] 7.7 [row_y north]
    vias 7.7 [row_y north] via1 via2
    strap m3 0.4 7.7 [row_y north] 7.7 [row_y IN]
    via via2 7.7 [row_y IN]
    strap li 0.17 6.6 [row_y ngate] 6.6 [row_y SAMP]
    vias 6.6 [row_y SAMP] mcon via1
    strap li 0.17 6.6 [row_y pgate] 6.6 [row_y SAMP_B]
    vias 6.6 [row_y SAMP_B] mcon via1

    # bottom plate
    vias [link n south 5.1 0.15 1 6.6 0.15 -1] [row_y south] via1 via2
    set bot [link p north 5.1 0.15 1 6.6 0.35 -1]
    vias $bot [row_y north] via1 via2
    stub {} $bot [row_y south] n   ;# BOT
}

# CDAC_PHASES

proc inverter {x {l 0.15}} {
    nmos $x 0.42 $l
    pmos $x 0.42 $l
    leg n $x $l -1 [row_y VSS]
    leg p $x $l -1 [row_y VDD]
    return [drains $x $l]
}

# two minimum pairs, SAMPLE_IN on the west gates and SID on the east
proc two_input {x} {
    foreach gate [list $x [expr {$x + 1.5}]] track {mid high} {
        nmos $gate 0.42 0.15
        pmos $gate 0.42 0.15
        via via1 [gates $gate [row_y $track]] [row_y $track]
    }
}

proc draw_cdac_phases {} {
    rails 19.4

    # top switch drive, X4 and X5
    set stb [inverter 1.4]
    vias [gates 1.4 [row_y low]] [row_y low] via1 via2
    stub SAMPLE_TOP 0.95 [row_y low] s
    set stop [inverter 2.9]
    set x [gates 2.9 [row_y mid]]
    strap m1 0.23 $stb [row_y mid] $x [row_y mid]
    vias $stop [row_y high] via1 via2
    stub STOP $stop [row_y high] n

    # sample delay, X1 and the long XMDP and XMDN
    set sib [inverter 4.4]
    vias [gates 4.4 [row_y mid]] [row_y mid] via1 via2
    stub SAMPLE_IN 3.95 [row_y mid] s
    set sid [inverter 7.6 4]
    strap li 0.17 5.8 [row_y ngate] 5.8 [row_y pgate]
    strap m1 0.23 $sib [row_y low] 5.8 [row_y low]
    via mcon 5.8 [row_y low]
    via via1 $sid [row_y high]

    # SAMPLE_IN and SID buses
    strap m2 0.3 3.95 [row_y mid] 15.05 [row_y mid]
    strap m2 0.3 $sid [row_y high] 16.55 [row_y high]

    # SAMP_B, a NAND of SAMPLE_IN and SID
    two_input 11.0
    leg p 11.0 0.15 -1 [row_y VDD]
    leg n 12.5 0.15 1 [row_y VSS]
    leg p 12.5 0.15 1 [row_y VDD]
    via via1 [drains 11.0 0.15] [row_y SAMP_B]
    link p north 11.0 0.15 1 12.5 0.15 -1
    link n south 11.0 0.15 -1 12.5 0.15 -1

    # SAMP, X2
    via via1 [inverter 14.0] [row_y SAMP]
    vias [gates 14.0 [row_y SAMP_B]] [row_y SAMP_B] via1

    # CONV, a NOR of SAMPLE_IN and SID
    two_input 15.5
    leg n 15.5 0.15 -1 [row_y VSS]
    leg p 15.5 0.15 -1 [row_y VDD]
    leg n 17.0 0.15 -1 [row_y VSS]
    via via1 [leg n 15.5 0.15 1 [row_y CONV]] [row_y CONV]
    via via1 [drains 17.0 0.15] [row_y CONV]
    link p north 15.5 0.15 1 17.0 0.15 -1

    # CONV_B, X3
    via via1 [inverter 18.5] [row_y CONV_B]
    vias [gates 18.5 [row_y CONV]] [row_y CONV] via1
}

# CDAC_TOP
# XMTOP on the west and XMREF on the east are mirror images about the axis. VCM and VSS have
# a stub on each side of it, so the wiring stays symmetric too.

proc draw_cdac_top {} {
    set axis 2.6
    set gate_y 1.8
    set channel_y 2.285
    set pad_y 4.1

    # substrate ring
    foreach {x1 y1 x2 y2} {0.33 0.8 4.87 0.8 0.33 3.3 4.87 3.3 0.33 0.8 0.33 3.3 4.87 0.8 4.87 3.3} {
        tap_strip psc $x1 $y1 $x2 $y2
    }

    # STOP on the axis, and the VCM bridge between the inner columns
    strap li 0.17 [expr {$axis - 1.2}] $gate_y [expr {$axis + 1.2}] $gate_y
    vias $axis $gate_y mcon via1 via2
    stub STOP $axis $gate_y s 0.4
    strap m1 0.23 [expr {$axis - 0.805}] $channel_y [expr {$axis + 0.805}] $channel_y

    foreach side {-1 1} net {TOP TOP_REF} {
        set x [expr {$axis + $side * 1.2}]
        fet nfet_01v8 0.42 0.5 $x $gate_y s
        set inner [expr {$x - $side * 0.395}]
        set outer [expr {$x + $side * 0.395}]

        # plate pad
        strap m1 0.23 $outer $channel_y $outer $pad_y
        vias $outer $pad_y via1 via2 via3
        strap m3 0.5 $outer $pad_y $outer $pad_y     ;# met3 minimum area
        set x1 [expr {$axis + $side * 0.3}]
        set x2 [expr {$axis + $side * 2.1}]
        rect m4 [expr {min($x1, $x2)}] 3.2 [expr {max($x1, $x2)}] 5.0
        label_on $net metal4 $x $pad_y

        # VCM and VSS
        vias $inner $channel_y via1 via2
        stub VCM $inner $channel_y s 0.4
        set tie [expr {$axis + $side * 1.6}]
        vias $tie 0.8 mcon via1 via2
        stub VSS $tie 0.8 s 0.4
    }
}

# UNIT ARRAYS
# Both arrays hold 30 columns of 41 units of 1.4 um. The kit's unit carries its top plate's
# contact on the west and a metal 4 stub of its bottom plate on the east, so every unit of an
# array faces the same way, and the reference array is the mirror image of the signal array.

set unit_dx 4.5                 ;# bottom plates 1.2 apart, and 1.34 from a neighbour's MIM
set unit_dy 3.0
set columns 30
set rows 41
proc ux {col} {global unit_dx; return [expr {$col * $unit_dx}]}
proc uy {row} {global unit_dy; return [expr {$row * $unit_dy}]}

proc unit {x y {mirror 0}} {
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w 1.4 l 1.4 nx 1 ny 1 tconnect 1 bconnect 1]]
    place mim_unit $x $y {sky130::sky130_fd_pr__cap_mim_m3_1_draw $params} \
        [expr {$mirror ? "h" : ""}]
}

# COMMON CENTROID
# The west half of the signal array, column by column from the south, as runs of net and
# count. The east half is its image through the array's centre, so each group's centroid is
# the centre, except that the centre's east unit is the dummy on BOTLO where the west one is
# bit 0. Both corner positions left empty make 1228 units of 1230.
set west_half {
    {{} 1 BOT9 40}
    {BOT8 41}
    {BOT9 41}
    {BOTHI 41}
    {BOT9 41}
    {BOT7 41}
    {BOT9 41}
    {BOTLO 41}
    {BOT9 41}
    {BOT8 41}
    {BOT9 41}
    {BOT8 41}
    {BOT6 32 BOT7 9}
    {BOTHI 10 BOT9 9 BOT3 1 BOT2 1 BOT3 1 BOT9 2 BOTLO 10 BOT8 5 BOT7 2}
    {BOT5 10 BOT4 8 BOT3 1 BOT1 1 BOT0 1 BOT2 1 BOT3 1 BOT5 6 BOT7 12}
}
set net_at [dict create]
for {set col 0} {$col < $columns / 2} {incr col} {
    set row 0
    foreach {net count} [lindex $west_half $col] {
        for {set k 0} {$k < $count} {incr k} {
            dict set net_at $col,$row $net
            dict set net_at [expr {$columns - 1 - $col}],[expr {$rows - 1 - $row}] $net
            incr row
        }
    }
    if {$row != $rows} {error "column $col holds $row units"}
}
dict set net_at [expr {$columns / 2}],[expr {$rows / 2}] BOTLO

# BIT LINES
# Each net of a column has its own metal 1 track under the column, from the south edge to the
# net's last unit, and rises into each of its own plates in a hole of a grounded metal 2 strip:
# via 1 on the track, a metal 2 jog, and via 2 east of the MIM, which no via 2 may touch.
# Elsewhere the strip covers the line, so a line sees TOP only through its own stacks, in
# proportion to its bit's weight. Every hole lies under its own plate. A strip stays under
# 3 um wide, where the wide-metal spacing would apply.
set track_pitch 0.36
set plate_via 0.8               ;# via 2 from the unit's centre
proc column_nets {col} {
    global net_at rows
    set nets {}
    for {set row 0} {$row < $rows} {incr row} {
        set net [dict get $net_at $col,$row]
        if {$net ne "" && $net ni $nets} {lappend nets $net}
    }
    return $nets
}
proc track_x {col net} {
    global track_pitch
    return [expr {[ux $col] - 1.12 + [lsearch [column_nets $col] $net] * $track_pitch}]
}

# One array: its units, top plate straps, via stacks, strips and lines. flip mirrors it about
# the axis. The reference array's bottom plates and lines are all grounded.
proc ax {x} {global flip axis; return [expr {$flip ? 2.0 * $axis - $x : $x}]}

proc capacitor_array {} {
    global net_at columns rows flip

    for {set col 0} {$col < $columns} {incr col} {
        rect m2 [ax [expr {[ux $col] - 1.5}]] [expr {[uy -1] - 0.9}] [ax [expr {[ux $col] + 1.45}]] [expr {[north_y] + 0.9}]
        set ends [dict create]
        for {set row 0} {$row < $rows} {incr row} {
            set net [dict get $net_at $col,$row]
            if {$net eq ""} continue
            unit [ax [ux $col]] [uy $row] $flip
            plate_stack [ax [track_x $col $net]] [ax [expr {[ux $col] + $::plate_via}]] [uy $row]
            dict set ends $net [uy $row]
        }
        foreach net [column_nets $col] {
            set x [ax [track_x $col $net]]
            set north [dict get $ends $net]
            if {$flip} {set net VSS}
            rect m1 [expr {$x - 0.07}] [line_bottom $net] [expr {$x + 0.07}] $north
            line_end $x $net
        }
        if {$flip} {
            rect m1 [ax [expr {[ux $col] - 1.3}]] [expr {[line_bottom VSS] - 0.18}] [ax [expr {[ux $col] + 1.2}]] [expr {[line_bottom VSS] + 0.18}]
        }
        set x [ax [expr {[ux $col] - 0.73}]]
        rect m4 [expr {$x - 0.505}] [expr {[uy 0] - 0.505}] [expr {$x + 0.505}] [expr {[bar_y] + 0.5}]

        # Each unit's metal 4 bottom stub would couple to the next column's top strap, which the
        # east column lacks, so a grounded line stands between every stub and the next strap.
        rect m4 [ax [expr {[ux $col] + 2.2}]] [uy -1] [ax [expr {[ux $col] + 2.7}]] [expr {[uy [expr {$rows - 1}]] + 0.84}]
    }
    rect m4 [ax [expr {[ux 0] - 1.235}]] [expr {[bar_y] - 0.5}] [expr {$::axis + ($flip ? 1.3 : -1.3)}] [expr {[bar_y] + 0.5}]

    # grounded dummy ring, both plates on its metal 4 band and on the strips
    set west [ux -1]
    set east [ux $columns]
    foreach y [list [uy -1] [north_y]] {
        for {set col -1} {$col <= $columns} {incr col} {ring_unit [ax [ux $col]] $y $flip}
        rect m4 [ax [expr {$west - 1.235}]] [expr {$y - 0.84}] [ax [expr {$east + 1.61}]] [expr {$y + 0.84}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        ring_unit [ax $west] [uy $row] $flip
        ring_unit [ax $east] [uy $row] $flip
    }
    rect m4 [ax [expr {$west - 1.235}]] [uy -1] [ax [expr {$west + 1.61}]] [north_y]
    rect m4 [ax [expr {$east - 1.235}]] [uy -1] [ax [expr {$east + 1.61}]] [expr {[uy [expr {$rows - 1}]] + 0.84}]
}

proc ring_unit {x y flip} {
    unit $x $y $flip
    via via2 [expr {$x + ($flip ? -1 : 1) * $::plate_via}] $y
}

# Via 1 with its metal 1 along the track and its metal 2 along the jog, the jog, and via 2.
proc plate_stack {track plate y} {
    set x1 [expr {min($track, $plate) - 0.5}]
    set x2 [expr {max($track, $plate) + 0.5}]
    box values [grid $x1]um [grid [expr {$y - 0.5}]]um [grid $x2]um [grid [expr {$y + 0.5}]]um
    erase m2
    via1_on_line $track $y
    rect m2 $track [expr {$y - 0.13}] $plate [expr {$y + 0.13}]
    via via2 $plate $y
}

proc via1_on_line {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# The top plate's bar passes between the last row and the north dummy row, 1.16 um clear of
# both rows' metal 4 stubs.
proc north_y {} {global rows; return [expr {[uy $rows] + 2.0}]}
proc bar_y {} {global rows; return [expr {[uy [expr {$rows - 1}]] + 2.5}]}

# BIT BUSES
# Below the south dummy row, out from under the top plate, each bottom-plate net has a metal 2
# bus, which its column lines join from above and its switch's metal 3 stub from below. The
# stubs stop 1.2 um short of the dummies' bottom plates, as the MIM rules ask.
set bus_nets {BOT9 BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTHI BOTLO}
set bus_pitch 0.8
proc bus_y {net} {global bus_nets bus_pitch; return [expr {[uy -1] - 2.6 - [lsearch $bus_nets $net] * $bus_pitch}]}

# A grounded line ends on its strip under the south dummy row, a bit line on its bus.
proc line_bottom {net} {expr {$net eq "VSS" ? [uy -1] - 0.5 : [bus_y $net]}}
proc line_end {x net} {
    via1_on_line $x [line_bottom $net]
    if {$net ne "VSS"} {dict lappend ::line_xs $net $x}
}
set line_xs [dict create]

set axis [expr {[ux $columns] + 1.63 + 8.0}]
set flip 0
capacitor_array
set flip 1
capacitor_array

# SWITCH ROW
# The twelve bottom-plate switches in bus order from the west, then the phase logic. Each BOT
# stub rises on metal 3 to its bus; STOP runs east under the buses and up the axis.
set switch_pitch 9.0
proc switch_x {net} {global bus_nets switch_pitch; return [expr {[lsearch $bus_nets $net] * $switch_pitch}]}
set row_y0 [expr {[bus_y BOTLO] - 2.2 - $cdac_row_height}]
set row_top [expr {$row_y0 + $cdac_row_height}]
set stop_y [expr {$row_top + 1.0}]
foreach net $bus_nets {
    set x [switch_x $net]
    place cdac_switch $x $row_y0 {draw_cdac_switch}
    set stub_x [expr {$x + 5.8}]
    rect m3 [expr {$stub_x - 0.3}] $row_top [expr {$stub_x + 0.3}] [expr {[bus_y $net] + 0.2}]
    via via2 $stub_x [bus_y $net]
    dict lappend line_xs $net $stub_x
}
set phases_x [expr {[llength $bus_nets] * $switch_pitch}]
place cdac_phases $phases_x $row_y0 {draw_cdac_phases}

foreach net $bus_nets {
    set xs [dict get $line_xs $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[bus_y $net] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {[bus_y $net] + 0.2}]
}

# The range switches' bit inputs are tied: BOTHI's to VDD, BOTLO's to VSS.
proc bit_stub {net y} {
    global row_y0
    set x [expr {[switch_x $net] + 0.75}]
    rect m3 [expr {$x - 0.3}] [expr {$row_y0 + 4.9}] [expr {$x + 0.3}] [expr {$row_y0 + $y + 0.2}]
    via via2 $x [expr {$row_y0 + $y}]
}
bit_stub BOTHI [row_y VDD]
bit_stub BOTLO [row_y VSS]

# TOP SWITCHES
set top_y [expr {[bar_y] - 4.1}]
set top_x [expr {$axis - 2.6}]
place cdac_top $top_x $top_y {draw_cdac_top}
set stop_x [expr {$phases_x + 3.12}]
rect m3 [expr {$stop_x - 0.3}] $row_top [expr {$stop_x + 0.3}] [expr {$stop_y + 0.3}]
rect m3 [expr {$stop_x - 0.3}] [expr {$stop_y - 0.3}] [expr {$axis + 0.2}] [expr {$stop_y + 0.3}]
rect m3 [expr {$axis - 0.2}] [expr {$stop_y - 0.3}] [expr {$axis + 0.2}] $top_y

# VCM on a metal 2 bar under both stubs, VSS likewise, reaching the dummy ring's via under the
# signal array's east column
set vss_y [uy [expr {$rows - 2}]]
set vcm_y [expr {$vss_y - 0.8}]
foreach {net bar_y x_pair} [list VCM $vcm_y {1.795 3.405} VSS $vss_y {1.0 4.2}] {
    foreach dx $x_pair {
        set x [expr {$top_x + $dx}]
        rect m3 [expr {$x - 0.2}] [expr {$bar_y - 0.2}] [expr {$x + 0.2}] [expr {$top_y + 0.5}]
        via via2 $x $bar_y
    }
    set west [expr {$net eq "VSS" ? [ux $columns] + $plate_via : $top_x + [lindex $x_pair 0]}]
    rect m2 [expr {$west - 0.2}] [expr {$bar_y - 0.2}] [expr {$top_x + [lindex $x_pair 1] + 0.2}] [expr {$bar_y + 0.2}]
}

# SUPPLY TIES
# The two dummy rings meet across the axis on a metal 4 band, and the signal ring's west
# column drops to the switch row's VSS rail.
rect m4 [expr {[ux $columns] + 1.0}] [expr {[uy -1] - 0.84}] [expr {2.0 * $axis - [ux $columns] - 1.0}] [expr {[uy -1] + 0.84}]
set tie_x [expr {[ux -1] - 0.8}]
set tie_y [expr {$row_y0 + [row_y VSS]}]
rect m4 [expr {$tie_x - 0.4}] $tie_y [expr {$tie_x + 0.4}] [uy -1]
vias $tie_x $tie_y via3 via2
rect m3 [expr {$tie_x - 0.4}] [expr {$tie_y - 0.4}] [expr {$tie_x + 0.4}] [expr {$tie_y + 0.4}]
rect m2 [expr {$tie_x - 0.4}] [expr {$tie_y - 0.5}] 0.2 [expr {$tie_y + 0.5}]

# PORTS
proc port {net layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label_on $net $layer $x $y
}
foreach net {VDD VREF IN} {port $net m2 0.3 [expr {$row_y0 + [row_y $net]}]}
port VSS m2 [expr {$tie_x - 0.2}] $tie_y
for {set bit 9} {$bit >= 0} {incr bit -1} {
    port B$bit m3 [expr {[switch_x BOT$bit] + 0.75}] [expr {$row_y0 + 0.3}]
}
port SAMPLE_TOP m3 [expr {$phases_x + 0.95}] [expr {$row_y0 + 0.3}]
port SAMPLE_IN m3 [expr {$phases_x + 3.95}] [expr {$row_y0 + 0.3}]
port VCM m2 $axis $vcm_y
port TOP m4 [expr {$axis - 2.0}] [bar_y]
port TOP_REF m4 [expr {$axis + 2.0}] [bar_y]

# OUTPUT
file mkdir build/layout
gds write build/layout/cdac.gds
quit -noprompt
