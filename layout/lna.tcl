# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna.tcl
# Every length is in um.

drc off
snap internal
load lna -silent
source layout/draw.tcl

# ROWS AND CHANNELS
# Devices stand in rows. Each terminal rises on metal 2 into the channel above its row, where
# every net has one metal 3 track. Nets that leave a channel reach a metal 4 spine: the input
# nets on the west side (towards C1 and C2), all others on the east side.

set track_pitch 1.0
set ring_gap 3.0
set gate_to_ring 1.3            ;# room for the gate's own li spine inside the guard ring

set row_base 0.0
set cursor 0.0
set row_top 0.0
set row_right 0.0
set risers {}                   ;# net x y of every terminal waiting for its track
set tracks {}                   ;# net y xmin xmax of every channel track

proc row {x} {
    global cursor row_top risers
    set cursor $x
    set row_top 0.0
    set risers {}
}

# One device of the kit's generator, with the gate contacts on top. cols names the net of every
# source/drain column from the west: the first column's net is strapped above the device, ""
# is an inner node of a series stack, any other net is strapped below.
proc mos {type w l nf m cols gate body} {
    global cursor row_base row_top row_right risers ring_gap gate_to_ring

    set pfet [string match *pfet* $type]
    set gate_to_contact [expr {$pfet ? 0.32 : 0.275}]
    set height [expr {$w + ($pfet ? 0.615 : 0.57)}]
    set pitch [expr {$l + 0.29}]
    set row_pitch [expr {$height + 0.21}]
    set core_x [expr {($nf - 1) * $pitch + $l + 0.58}]
    set core_y [expr {($m - 1) * $row_pitch + $height}]
    set ring_x [expr {$core_x + 2 * $gate_to_ring}]
    set ring_y [expr {$core_y + 0.69}]

    set xc [grid [expr {$cursor + $ring_x / 2.0}]]
    set yc [grid [expr {$row_base + $ring_y / 2.0}]]
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l nf $nf m $m \
        topc 1 botc 0 viagate 0 set_x_to_guard $gate_to_ring]]
    place [string map {. p} ${type}_w${w}_l${l}_nf${nf}_m$m] $xc $yc {
        sky130::sky130_fd_pr__${type}_draw $params
    }

    # generator geometry
    set offset [expr {round(($core_y - $height + ($pfet ? 0.355 : 0.31)) / 2.0 * 200.0) / 200.0}]
    set gate_y0 [expr {$yc - $offset}]
    set gate_yn [expr {$gate_y0 + ($m - 1) * $row_pitch}]
    set col0 [expr {$xc - $core_x / 2.0 + 0.145}]
    set west [expr {$xc - $ring_x / 2.0}]
    set east [expr {$xc + $ring_x / 2.0}]
    set south [expr {$yc - $ring_y / 2.0}]
    set north [expr {$yc + $ring_y / 2.0}]
    set diff_lo [expr {$gate_y0 - $w / 2.0}]
    set diff_hi [expr {$gate_yn + $w / 2.0}]

    # gates
    for {set r 0} {$r < $m} {incr r} {
        set yg [expr {$gate_y0 + $r * $row_pitch + $w / 2.0 + $gate_to_contact}]
        rect li [expr {$col0 - 0.785}] [expr {$yg - 0.085}] \
            [expr {$col0 + $nf * $pitch - 0.145}] [expr {$yg + 0.085}]
    }
    set yg_top [expr {$gate_yn + $w / 2.0 + $gate_to_contact}]
    set yg_low [expr {$gate_y0 + $w / 2.0 + $gate_to_contact}]
    rect li [expr {$col0 - 0.785}] [expr {$yg_low - 0.085}] [expr {$col0 - 0.615}] [expr {$yg_top + 0.085}]
    via mcon [expr {$col0 - 0.7}] $yg_top
    via via1 [expr {$col0 - 0.7}] $yg_top
    lappend risers [list $gate [expr {$col0 - 0.7}] $yg_top]

    # body
    via mcon $west $yc
    via via1 $west $yc
    lappend risers [list $body $west $yc]

    # source and drain columns
    set top_net [lindex $cols 0]
    set top_x {}
    set bottom_x {}
    set bottom_net ""
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $cols $k]
        set x [expr {$col0 + $k * $pitch}]
        if {$net eq $top_net} {
            rect m1 [expr {$x - 0.115}] $diff_lo [expr {$x + 0.115}] [expr {$north + 0.7}]
            lappend top_x $x
        } elseif {$net eq ""} {
            rect m1 [expr {$x - 0.115}] $diff_lo [expr {$x + 0.115}] $diff_hi
        } else {
            rect m1 [expr {$x - 0.115}] [expr {$south - 0.7}] [expr {$x + 0.115}] $diff_hi
            lappend bottom_x $x
            set bottom_net $net
        }
    }
    rect m1 [expr {[lindex $top_x 0] - 0.115}] [expr {$north + 0.4}] \
        [expr {[lindex $top_x end] + 0.115}] [expr {$north + 0.7}]
    via via1 $col0 [expr {$north + 0.55}]
    lappend risers [list $top_net $col0 [expr {$north + 0.55}]]
    if {$bottom_net ne ""} {
        rect m1 [expr {[lindex $bottom_x 0] - 0.115}] [expr {$south - 0.7}] \
            [expr {$east + 0.98}] [expr {$south - 0.4}]
        via via1 [expr {$east + 0.8}] [expr {$south - 0.55}]
        lappend risers [list $bottom_net [expr {$east + 0.8}] [expr {$south - 0.55}]]
    }

    set cursor [expr {$east + $ring_gap}]
    set row_top [expr {max($row_top, $north + 0.7)}]
    set row_right [expr {max($row_right, $east + 1.0)}]
}

# Close the row: one track per net in the channel above it, in the order the nets first rise,
# except that the nets in first take the lowest tracks and those in last the highest.
proc channel {{first {}} {last {}}} {
    global risers tracks row_top row_base track_pitch
    set order {}
    foreach riser $risers {
        set net [lindex $riser 0]
        if {[lsearch -exact $order $net] < 0} {lappend order $net}
    }
    set middle [lmap net $order {expr {$net in $first || $net in $last ? [continue] : $net}}]
    set order [concat [lmap net $first {expr {$net in $order ? $net : [continue]}}] $middle \
        [lmap net $last {expr {$net in $order ? $net : [continue]}}]]
    set y0 [expr {$row_top + 1.0}]
    foreach net $order {
        set y [expr {$y0 + [lsearch -exact $order $net] * $track_pitch}]
        set xs {}
        foreach riser $risers {
            lassign $riser rnet x ybase
            if {$rnet ne $net} continue
            rect m2 [expr {$x - 0.13}] $ybase [expr {$x + 0.13}] $y
            via via2 $x $y
            lappend xs $x
        }
        lappend tracks [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set row_base [expr {$y0 + [llength $order] * $track_pitch + 1.0}]
}

# OTA AND BIAS ROWS

# sinks of each fold side: three 3.5/20 um devices in series, and a leg switch
foreach side {p n} {
    row 0
    foreach leg {0 1 2 3} {
        mos nfet_01v8 3.5 20 3 1 [list fold_$side "" "" sink_${side}${leg}_3] VBN1 VSS
        mos nfet_01v8 2 0.5 1 1 [list sink_${side}${leg}_3 VSS] [expr {$leg == 0 ? "VDD" : "mode_run"}] VSS
    }
    channel
}

# Twenty units of a sink leg in series from net top, folded over two rows of ten through
# name_10, with the leg switch after name_20. The second row stays open for more devices.
proc unit_stack {top name} {
    row 0
    mos nfet_01v8 3.5 20 10 1 [concat $top [lrepeat 9 ""] ${name}_10] VBN1 VSS
    channel
    row 0
    mos nfet_01v8 3.5 20 10 1 [concat ${name}_10 [lrepeat 9 ""] ${name}_20] VBN1 VSS
    mos nfet_01v8 2 0.5 1 1 [list ${name}_20 VSS] VDD VSS
}

# sink reference, its copy for the PMOS cascode bias, and the NMOS cascodes
unit_stack VBN1 ref
channel
unit_stack VBP2 vbp2_sink
mos nfet_01v8 4 20 1 1 {mirror_in fold_p} VBN2 VSS
mos nfet_01v8 4 20 1 1 {OUT fold_n} VBN2 VSS
channel

# NMOS cascode bias diode, mode and settle logic, load switches
row 0
mos nfet_01v8 0.5 20 8 1 {VBN2 "" "" "" "" "" "" "" VSS} VBN2 VSS
mos nfet_01v8 0.5 0.5 1 1 {MODEB VSS} MODE VSS
mos nfet_01v8 4 0.5 1 1 {settle_ramp VSS} SETTLE VSS
mos nfet_01v8 0.5 0.5 1 1 {settle_switch VSS} settle_ramp VSS
mos nfet_01v8 0.5 0.5 1 1 {settle_switch_b VSS} settle_switch VSS
mos nfet_01v8 5 20 2 1 {VSS VSS VSS} settle_switch_b VSS
mos nfet_01v8 0.42 8 1 1 {settle_hold VSS} settle_switch_b VSS   ;# weak, trips near 0.8 VDD
mos nfet_01v8 0.5 0.5 1 1 {mode_run VSS} MODEB VSS
mos nfet_01v8 0.5 0.5 1 1 {mode_run VSS} SETTLE VSS
mos nfet_01v8 0.5 0.5 1 1 {mode_run_b VSS} mode_run VSS
mos nfet_01v8 0.5 0.5 1 1 {load_run VSS} MODEB VSS
mos nfet_01v8 0.5 0.5 1 1 {load_run VSS} settle_hold VSS
mos nfet_01v8 0.5 0.5 1 1 {load_run_b VSS} load_run VSS
mos nfet_01v8 1 0.5 1 1 {load_ecg VLNA} load_run VSS
mos nfet_01v8 1 0.5 1 1 {load_ecg OUT} load_run_b VSS
channel

# input pair: two rows of four, p n n p over n p p n, with a dummy at each end; each device is
# two 50 um fingers with its drain between them
foreach order {{p n n p} {n p p n}} {
    row 0
    mos pfet_01v8_lvt 50 2 1 1 {TAIL TAIL} TAIL TAIL
    foreach side $order {
        mos pfet_01v8_lvt 50 2 2 1 [list TAIL fold_$side TAIL] amp_$side TAIL
    }
    mos pfet_01v8_lvt 50 2 1 1 {TAIL TAIL} TAIL TAIL
    channel
}

# tail legs, each of twelve 2/8 units drawn as two six-finger devices
foreach legs {{0 1} {2 3}} {
    row 0
    foreach leg $legs {
        set cols [lrepeat 3 tail_leg$leg VDD]
        lappend cols tail_leg$leg
        mos pfet_01v8 2 8 6 1 $cols IB VDD
        mos pfet_01v8 2 8 6 1 $cols IB VDD
    }
    channel
}

# bias diode, mirror sources, tail switches, mode inverter, PMOS mirror and cascodes
row 0
mos pfet_01v8 2 8 2 1 {IB VDD IB} IB VDD
mos pfet_01v8 2 8 1 1 {VBN1 VDD} IB VDD
mos pfet_01v8 2 8 1 1 {VBN2 VDD} IB VDD
mos pfet_01v8 2 0.5 1 1 {TAIL tail_leg0} VSS VDD
foreach leg {1 2 3} {
    mos pfet_01v8 2 0.5 1 1 [list TAIL tail_leg$leg] mode_run_b VDD
}
mos pfet_01v8 1 0.5 1 1 {MODEB VDD} MODE VDD
mos pfet_01v8 2 0.5 1 1 {load_ecg VLNA} load_run_b VDD
mos pfet_01v8_lvt 0.42 20 1 1 {vbp2_1 VDD} VBP2 VDD
mos pfet_01v8_lvt 0.42 20 1 1 {VBP2 vbp2_1} VBP2 vbp2_1
mos pfet_01v8_lvt 8 8 1 1 {mirror_1 VDD} mirror_in VDD
mos pfet_01v8_lvt 8 8 1 1 {mirror_2 VDD} mirror_in VDD
mos pfet_01v8_lvt 1.5 5 1 1 {mirror_in mirror_1} VBP2 VDD
mos pfet_01v8_lvt 1.5 5 1 1 {OUT mirror_2} VBP2 VDD
mos pfet_01v8 2 0.5 1 1 {load_ecg OUT} load_run VDD
channel

# settle release delay and the mode gates, PMOS side
row 0
mos pfet_01v8 2 20 7 1 {settle_ramp "" "" "" "" "" "" VDD} IB VDD
mos pfet_01v8 2 0.5 1 1 {settle_ramp VDD} settle_switch VDD
mos pfet_01v8 1 0.5 1 1 {settle_switch VDD} settle_ramp VDD
mos pfet_01v8 2 20 5 1 {settle_off "" "" "" "" VDD} IB VDD
mos pfet_01v8 1 0.5 1 1 {settle_switch_b settle_off} settle_switch VDD
mos pfet_01v8_lvt 8 1 1 1 {settle_hold VDD} settle_switch_b VDD   ;# lvt, trip follows the switches, long against leakage
mos pfet_01v8 2 0.5 1 1 {run_nor VDD} MODEB VDD
mos pfet_01v8 2 0.5 1 1 {mode_run run_nor} SETTLE VDD
mos pfet_01v8 1 0.5 1 1 {mode_run_b VDD} mode_run VDD
mos pfet_01v8 2 0.5 1 1 {load_nor VDD} MODEB VDD
mos pfet_01v8 2 0.5 1 1 {load_run load_nor} settle_hold VDD
mos pfet_01v8 1 0.5 1 1 {load_run_b VDD} load_run VDD
channel

# PSEUDO-RESISTORS AND SETTLE SWITCHES
# Each device sits in its own well, tied to its own source or tee. The inverting side has
# amp_n at its west end and OUT at its east end, so the two never share a stretch of channel.
proc pseudo_stack {a b prefix {reverse 0}} {
    set devices {}
    set west $a
    for {set pair 1} {$pair <= 4} {incr pair} {
        set east [expr {$pair == 4 ? $b : "${prefix}_node$pair"}]
        set mid ${prefix}_mid$pair
        lappend devices [list $mid $west] [list $mid $east]
        set west $east
    }
    if {$reverse} {set devices [lreverse $devices]}
    foreach device $devices {
        lassign $device mid source
        mos pfet_01v8 0.42 1 1 1 [list $mid $source] $mid $source
    }
}
proc settle_switch {w cols gate body} {
    mos pfet_01v8_lvt $w 0.35 1 1 $cols $gate $body
}
row 0
settle_switch 1.5 {amp_p tee_p} settle_switch_b tee_p
settle_switch 3 {VLNA tee_p} settle_switch_b tee_p
settle_switch 0.42 {VLNA tee_p} settle_hold tee_p
pseudo_stack VLNA amp_p pseudo_p
settle_switch 1.5 {amp_n tee_n} settle_switch_b tee_n
pseudo_stack OUT amp_n pseudo_n 1
settle_switch 3 {OUT tee_n} settle_switch_b tee_n
settle_switch 0.42 {VLNA tee_n} settle_hold tee_n
# The switch gates swing the whole rail when the switches open. Their tracks go farthest from
# the input nodes, whose tracks lie side by side, so the two sides pick up the same charge.
channel {tee_p amp_p amp_n tee_n pseudo_p_mid1} {settle_hold settle_switch_b}   ;# each input between its tee and the other input, VLNA a track clear

set ota_top $row_base
set ota_right $row_right

# SPINES
set west_spines {amp_p amp_n}
set east_spines {VSS VDD IB MODE MODEB SETTLE settle_ramp settle_switch settle_switch_b settle_hold \
    mode_run mode_run_b load_run load_run_b VBN1 VBN2 VBP2 TAIL fold_p fold_n mirror_in \
    tail_leg0 tail_leg1 tail_leg2 tail_leg3 ref_10 vbp2_sink_10 VLNA load_ecg OUT}
set spine_x [dict create]
set x [expr {-3.0}]
foreach net $west_spines {
    dict set spine_x $net $x
    set x [expr {$x - 1.2}]
}
# Grounded metal 4 lines flank the input spines, so each spine has the other on one side and VSS
# on the other.
set shield_x [list [expr {[dict get $spine_x [lindex $west_spines 0]] + 1.2}] $x]
set west_edge [expr {$x - 1.2}]
set x [expr {$ota_right + 3.0}]
foreach net $east_spines {
    dict set spine_x $net $x
    set x [expr {$x + 1.2}]
}
set east_edge $x

# C1 AND C2
# One array of 10 x 10 um units: twenty columns of ten C1 units (A holds amp_p over INP, B amp_n
# over INN), a row below them with C2 under its own side's columns, and a ring of grounded
# dummies. All columns leave on metal 4 to buses on the north side.
# The kit's unit has its bottom-plate strap on one side, so the east half is drawn as the mirror
# image of the west half with A and B swapped. Each input node then sees the same neighbours,
# the same edge of the dummy ring and the same bus crossings.

set unit 10
set unit_dx 13.2
set unit_dy 11.6
set columns 20
set column_order ABABABBABBAABAABABAB   ;# equal centroids
set array_east [expr {$west_edge - 10.0}]
set array_x0 [expr {$array_east - 6.66 - ($columns - 1) * $unit_dx - $unit_dx - 8.0}]
proc ux {col} {global array_x0 unit_dx; return [expr {$array_x0 + $col * $unit_dx}]}

set c2_y 16.0                   ;# C2 row; the C1 rows follow at the unit pitch
proc uy {row} {global c2_y unit_dy; return [expr {$c2_y + $row * $unit_dy}]}
set south_dummy_y [expr {$c2_y - $unit_dy - 4.0}]

# mirror line of the array, and the metal 4 straps of a unit's top and bottom plates
set array_axis [expr {([ux [expr {$columns / 2 - 1}]] + [ux [expr {$columns / 2}]]) / 2.0 + 0.73}]
proc flip {x} {global array_axis; return [expr {2.0 * $array_axis - $x}]}
proc mirrored {col} {global columns; return [expr {$col >= $columns / 2}]}
proc top_x {col} {return [expr {[mirrored $col] ? [ux $col] + 1.46 : [ux $col]}]}
proc bottom_x {col} {return [expr {[mirrored $col] ? [ux $col] - 4.94 : [ux $col] + 6.4}]}

# One unit or a column of units; the generator's box centre sits 0.73 east of the unit.
proc mim {w x y ny {mirror 0}} {
    global unit_dy
    set pitch [expr {$w + 1.6}]
    set yc [expr {$y + ($ny - 1) * $pitch / 2.0}]
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $w nx 1 ny $ny tconnect 1 bconnect 1]]
    place [string map {. p} mim_w${w}_ny$ny] [expr {$x + 0.73}] $yc {
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    } [expr {$mirror ? "h" : ""}]
}

# Each input node's bus lies between its own side's input bus and the other node's bus.
set bus_y0 [expr {[uy 10] + 7.0}]
set bus_pitch 1.6
set buses {INN amp_n amp_p INP}
proc bus_y {net} {global buses bus_y0 bus_pitch; return [expr {$bus_y0 + [lsearch $buses $net] * $bus_pitch}]}
set north_dummy_y [expr {[bus_y INP] + 7.0}]

set west_vss [expr {[ux -1] - 7.0}]
set east_vss [flip $west_vss]

for {set col 0} {$col < $columns} {incr col} {
    set side [expr {[string index $column_order $col] eq "A" ? "p" : "n"}]
    set top amp_$side
    set bottom [expr {$side eq "p" ? "INP" : "INN"}]
    mim $unit [ux $col] [uy 1] 10 [mirrored $col]
    set x [top_x $col]
    rect m4 [expr {$x - 0.26}] [expr {[uy 10] + 5.0}] [expr {$x + 0.26}] [expr {[bus_y $top] + 0.3}]
    via via3 $x [bus_y $top]
    set x [bottom_x $col]
    rect m4 [expr {$x - 0.26}] [expr {[uy 10] + 5.0}] [expr {$x + 0.26}] [expr {[bus_y $bottom] + 0.3}]
    via via3 $x [bus_y $bottom]
}
foreach net $buses {
    set end [expr {[lsearch $west_spines $net] >= 0 ? [dict get $spine_x $net] : [ux $columns] + 9.0}]
    rect m3 [expr {[ux 0] - 1.0}] [expr {[bus_y $net] - 0.3}] [expr {$end + 0.3}] [expr {[bus_y $net] + 0.3}]
}
label_on INP metal3 [expr {[ux 0] - 0.5}] [bus_y INP]
label_on INN metal3 [expr {[ux 0] - 0.5}] [bus_y INN]

# C2: one unit per side below column 9 (amp_n) and its mirror image, column 10 (amp_p)
foreach {col top} {9 amp_n 10 amp_p} {
    mim $unit [ux $col] [uy 0] 1 [mirrored $col]
    set x [top_x $col]
    rect m4 [expr {$x - 0.26}] [expr {[uy 0] + 4.6}] [expr {$x + 0.26}] [expr {[uy 1] - 5.6}]
    rect m3 [expr {$x - 0.5}] [expr {[uy 0] - 7.5}] [expr {$x + 0.5}] [expr {[uy 0] - 5.0}]
    via via2 $x [expr {[uy 0] - 7.1}]
}
set c2_feed [dict create OUT [top_x 9] VLNA [top_x 10]]

# dummy ring and the rest of the C2 row, each run shorted and grounded by one metal 4 band
proc dummy_run {y cols x1 x2} {
    foreach col $cols {mim 10 [ux $col] $y 1 [mirrored $col]}
    rect m4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}
dummy_run [uy 0] {-1 0 1 2 3 4 5 6 7 8} [expr {$west_vss - 0.3}] [expr {[ux 8] + 6.6}]
dummy_run [uy 0] {11 12 13 14 15 16 17 18 19 20} [flip [expr {[ux 8] + 6.6}]] [expr {$east_vss + 0.3}]
for {set row 1} {$row <= 10} {incr row} {
    dummy_run [uy $row] -1 [expr {$west_vss - 0.3}] [expr {[ux -1] + 6.6}]
    dummy_run [uy $row] $columns [flip [expr {[ux -1] + 6.6}]] [expr {$east_vss + 0.3}]
}
set ring_cols {}
for {set col -1} {$col <= $columns} {incr col} {lappend ring_cols $col}
dummy_run $south_dummy_y $ring_cols [expr {$west_vss - 0.3}] [expr {$east_vss + 0.3}]
dummy_run $north_dummy_y $ring_cols [expr {$west_vss - 0.3}] [expr {$east_vss + 0.3}]
rect m4 [expr {$west_vss - 0.3}] [expr {$south_dummy_y - 0.5}] [expr {$west_vss + 0.3}] [expr {$north_dummy_y + 0.5}]
rect m4 [expr {$east_vss - 0.3}] [expr {$south_dummy_y - 0.5}] [expr {$east_vss + 0.3}] [expr {[uy 10] + 0.5}]

# SOUTH CHANNEL
# OUT and VLNA reach C2 from below, under the grounded south dummies, and C_L hangs below.
set south_top [expr {min($south_dummy_y - 7.0, -3.0)}]
set south_nets {OUT VLNA load_ecg settle_ramp VSS}
proc south_y {net} {global south_top south_nets; return [expr {$south_top - [lsearch $south_nets $net] * 1.2}]}

foreach net {OUT VLNA} {
    set x [dict get $c2_feed $net]
    rect m2 [expr {$x - 0.13}] [south_y $net] [expr {$x + 0.13}] [expr {[uy 0] - 7.1}]
    via via2 $x [south_y $net]
}
via via3 $west_vss [south_y VSS]
rect m4 [expr {$west_vss - 0.3}] [south_y VSS] [expr {$west_vss + 0.3}] $south_dummy_y

# C_L
# Ten units of 22.2 um on OUT and twelve switched ones, in columns of two, with a grounded
# dummy column on the side facing C1 and C2. Tops and bottoms rise on metal 4 to the channel.
set load_w 22.2
set load_dx 25.4
set load_dy 23.8
set load_x0 [expr {[ux $columns] + 30.0}]
set load_y [expr {[south_y VSS] - 6.0 - $load_w / 2.0 - $load_dy}]
set load_nets {VSS OUT OUT OUT OUT OUT load_ecg load_ecg load_ecg load_ecg load_ecg load_ecg}
set col 0
foreach net $load_nets {
    set x [expr {$load_x0 + $col * $load_dx}]
    mim $load_w $x $load_y 2
    set ytop [expr {$load_y + $load_dy + $load_w / 2.0}]
    rect m4 [expr {$x - 0.26}] [expr {$ytop - 0.5}] [expr {$x + 0.26}] [expr {[south_y $net] + 0.3}]
    via via3 $x [south_y $net]
    rect m4 [expr {$x + 12.24}] [expr {$ytop - 0.5}] [expr {$x + 12.76}] [expr {[south_y VSS] + 0.3}]
    via via3 [expr {$x + 12.5}] [south_y VSS]
    incr col
}

# SETTLE DELAY CAPACITOR
# Four 30 um units east of C_L, wired like it.
set delay_x0 [expr {$load_x0 + 12 * $load_dx + 6.0}]
set delay_dx 33.4
set delay_y [expr {[south_y VSS] - 6.0 - 15.2}]
for {set col 0} {$col < 4} {incr col} {
    set x [expr {$delay_x0 + $col * $delay_dx}]
    mim 30 $x $delay_y 1
    rect m4 [expr {$x - 0.26}] [expr {$delay_y + 14.5}] [expr {$x + 0.26}] [expr {[south_y settle_ramp] + 0.3}]
    via via3 $x [south_y settle_ramp]
    rect m4 [expr {$x + 16.14}] [expr {$delay_y + 14.5}] [expr {$x + 16.66}] [expr {[south_y VSS] + 0.3}]
    via via3 [expr {$x + 16.4}] [south_y VSS]
}

# SPINES AND TRACKS
lappend tracks {*}[lmap net $south_nets {list $net [south_y $net] [expr {$west_vss - 0.5}] [expr {$delay_x0 + 3 * $delay_dx + 16.4}]}]
set spine_ends [dict create]
set seen {}
foreach track $tracks {
    set net [lindex $track 0]
    if {$net in $seen && ![dict exists $spine_x $net]} {error "$net leaves its channel but has no spine"}
    lappend seen $net
}
foreach track $tracks {
    lassign $track net y xmin xmax
    if {[dict exists $spine_x $net]} {
        set xs [dict get $spine_x $net]
        set xmin [expr {min($xmin, $xs)}]
        set xmax [expr {max($xmax, $xs)}]
        via via3 $xs $y
        dict lappend spine_ends $net $y
    }
    rect m3 [expr {$xmin - 0.3}] [expr {$y - 0.2}] [expr {$xmax + 0.3}] [expr {$y + 0.2}]
}
foreach {net x} $spine_x {
    set ys [dict get $spine_ends $net]
    if {$net in {amp_p amp_n}} {lappend ys [bus_y $net]; via via3 $x [bus_y $net]}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.2}] [expr {$y1 - 0.3}] [expr {$x + 0.2}] [expr {$y2 + 0.3}]
}

# spine shields, grounded through the dummy band of the array's top row
set shield_top [tcl::mathfunc::max {*}[concat {*}[lmap net $west_spines {dict get $spine_ends $net}]]]
foreach x $shield_x {
    rect m4 [expr {$x - 0.2}] [expr {[uy 10] - 0.5}] [expr {$x + 0.2}] [expr {$shield_top + 0.5}]
}
rect m4 $east_vss [expr {[uy 10] - 0.5}] [tcl::mathfunc::max {*}$shield_x] [expr {[uy 10] + 0.5}]

# PORTS
foreach net {VDD VSS OUT VLNA IB MODE SETTLE} {
    label_on $net metal4 [dict get $spine_x $net] [tcl::mathfunc::max {*}[dict get $spine_ends $net]]
}

# OUTPUT
file mkdir build/layout
gds write build/layout/lna.gds
quit -noprompt
