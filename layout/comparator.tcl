# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# Every length is in um.

drc off
snap internal
load comparator -silent
source layout/draw.tcl

# CHANNELS
# The cell is mirrored about x = 0, with DRP, LATP, RSTB and OUTN on the west side. Channels hold
# metal 3 tracks, one level per net, where a west net and its east twin may share a level. Every
# terminal rises on metal 2 to each level of its net in the channels beside its row.
set level_pitch 0.8
set channels [dict create \
    drains {-3.6 {VSS TAIL DRP DRN TAIL}} \
    latch {-10.4 {{DRP DRN} {RSTB SETB} OUTN OUTP VSS LATP LATN VSS CLKB {RMID SMID}}}]
set reach [dict create]             ;# channel net -> x of every riser on that net's track

proc levels {channel net} {
    global channels level_pitch
    lassign [dict get $channels $channel] y0 order
    set ys {}
    for {set i 0} {$i < [llength $order]} {incr i} {
        if {$net in [lindex $order $i]} {lappend ys [expr {$y0 - $i * $level_pitch}]}
    }
    return $ys
}

proc riser {net x y beside} {
    global reach
    set ys $y
    foreach channel $beside {
        foreach level [levels $channel $net] {
            via via2 $x $level
            lappend ys $level
            dict lappend reach [list $channel $net] $x
        }
    }
    rect m2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
}

# Via 1 on a source/drain strip. The kit's via is too wide for both strips of a 0.15 um device.
proc strip_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# west and east twins
proc mirror {net} {
    return [string map {DRP DRN DRN DRP LATP LATN LATN LATP RSTB SETB SETB RSTB OUTN OUTP \
        OUTP OUTN RMID SMID SMID RMID} $net]
}

# LATCH ROWS
# The guard rings of a row abut, and their walls form two bands that carry the row's rail.
# Sources on the rail are tied to the south wall in li. A west device takes its gate contact on
# the west side in the PMOS row and on the east side in the NMOS row. The risers of the two rows
# then never meet in the latch channel.
set pitch 2.53
set rows [dict create \
    pmos {pfet_01v8 -8.5 1.05 VDD -1 {drains latch}} \
    nmos {nfet_01v8 -19.2 0.8 VSS 1 {latch}}]

proc fet {row k w west gate east} {
    global pitch rows
    lassign [dict get $rows $row] type y half supply gate_side beside
    set pfet [string match p* $type]
    set x [expr {$k * $pitch}]
    set core_y [expr {$w + ($pfet ? 0.615 : 0.57)}]
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l 0.15 nf 1 \
        topc 1 botc 0 viagate 0 set_x_to_guard 0.9 set_y_to_guard [expr {$half - $core_y / 2.0}]]]
    place [string map {. p} ${type}_w$w] $x $y {sky130::sky130_fd_pr__${type}_draw $params}

    set diff_y [expr {$y - ($pfet ? 0.18 : 0.155)}]
    set gate_y [expr {$diff_y + $w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    set side [expr {$k < 0 ? $gate_side : ($k > 0 ? -$gate_side : -1)}]
    rect li $x [expr {$gate_y - 0.085}] [expr {$x + $side * 0.835}] [expr {$gate_y + 0.085}]
    via mcon [expr {$x + $side * 0.75}] $gate_y
    via via1 [expr {$x + $side * 0.75}] $gate_y
    riser $gate [expr {$x + $side * 0.75}] $gate_y $beside

    foreach net [list $west $east] dx {-0.22 0.22} {
        if {$net eq $supply} {
            rect li [expr {$x + $dx - 0.085}] [expr {$y - $half}] [expr {$x + $dx + 0.085}] $diff_y
        } else {
            strip_via [expr {$x + $dx}] $diff_y
            riser $net [expr {$x + $dx}] $diff_y $beside
        }
    }
}

# A device and its mirror image about the axis
proc pair {row k w west gate east} {
    fet $row -$k $w $west $gate $east
    fet $row $k $w [mirror $east] [mirror $gate] [mirror $west]
}

proc rails {row reach_x spine_x} {
    global rows
    lassign [dict get $rows $row] type y half
    foreach wall [list [expr {$y + $half}] [expr {$y - $half}]] {
        rect m1 [expr {-$spine_x - 0.2}] [expr {$wall - 0.115}] [expr {$spine_x + 0.2}] [expr {$wall + 0.115}]
        for {set x [expr {-$reach_x}]} {$x <= $reach_x} {set x [expr {$x + 0.5}]} {
            via mcon $x $wall
        }
        via via1 [expr {-$spine_x}] $wall
        via via1 $spine_x $wall
    }
}

# clock inverter, tail halves, latch, buffers and SR latch, PMOS
fet pmos 0 0.42 VDD CLK CLKB
pair pmos 1 0.5 VDD CLKB TAIL
pair pmos 2 1 DRP LATN LATP
pair pmos 3 0.42 VDD LATP RSTB
pair pmos 4 0.42 VDD RSTB OUTN
pair pmos 5 0.42 VDD OUTP OUTN

# clock inverter, resets, latch, buffers and SR latch, NMOS
fet nmos 0 0.42 VSS CLK CLKB
pair nmos 1 0.42 LATP CLKB VSS   ;# CLKB gates shield the latch from the CLK and CLKB lines
pair nmos 2 0.5 LATP LATN VSS
pair nmos 3 0.42 DRP CLKB VSS
pair nmos 4 0.42 RSTB LATP VSS
pair nmos 5 0.42 OUTN RSTB RMID
pair nmos 6 0.42 RMID OUTP VSS

# INPUT PAIR
# The B fingers share their source and each A finger has its own diffusion. DRP and DRN then have
# the same junction, and every drain strip has TAIL on one side and the other drain on the other.
# The dummies are tied to VDD in li, and the B pair's generator draws the ring around all six
# fingers.
set finger_dx 2.505
set dummy_dx 4.365
set quad_half 2.66
set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] [list w 4 l 1 nf 2 \
    topc 1 botc 0 viagate 0 set_x_to_guard 4.1 set_y_to_guard [expr {$quad_half - 4.615 / 2.0}]]]
place pfet_01v8_w4_nf2 0 0 {sky130::sky130_fd_pr__pfet_01v8_draw $params}
set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    {w 4 l 1 nf 1 topc 1 botc 0 viagate 0 guard 0}]
foreach x [list -$dummy_dx -$finger_dx $finger_dx $dummy_dx] {
    place pfet_01v8_w4_nf1 $x 0 {sky130::sky130_fd_pr__pfet_01v8_draw $params}
}

foreach {x net} {-3.15 TAIL -1.86 DRP -1.29 DRN 0 TAIL 1.29 DRN 1.86 DRP 3.15 TAIL} {
    strip_via $x -0.18
    riser $net $x -0.18 drains
}
foreach dx [list -0.645 0.645] {
    foreach x [list [expr {-$dummy_dx + $dx}] [expr {$dummy_dx + $dx}]] {
        rect li [expr {$x - 0.085}] -$quad_half [expr {$x + 0.085}] -2.2
    }
}
foreach x [list -$dummy_dx $dummy_dx] {
    rect li [expr {$x - 0.085}] 2.14 [expr {$x + 0.085}] $quad_half
}

# ring to the VDD spines
foreach x [list -5.535 5.535] {
    rect m1 [expr {$x - 0.115}] -1.6 [expr {$x + 0.115}] 1.6
    foreach y {-1.4 -0.7 0 0.7 1.4} {via mcon $x $y}
}
rect m1 -18.2 -0.13 -5.535 0.13
rect m1 5.535 -0.13 18.2 0.13

# INPUTS
# INP and INN come down on metal 3 at mirrored x to two metal 2 bars, INP's above INN's. Every
# gate rises on a metal 1 stub to the upper bar and each feed reaches down to the lower one. Both
# inputs have the same metal and the same crossings.
set inn_y 3.5
set inp_y 4.3
set feed_x 3.8
set north 5.3
foreach y [list $inn_y $inp_y] {
    rect m2 [expr {-$feed_x - 0.3}] [expr {$y - 0.2}] [expr {$feed_x + 0.3}] [expr {$y + 0.2}]
}
foreach {x y} [list -$finger_dx $inp_y $finger_dx $inp_y -0.645 $inn_y 0.645 $inn_y] {
    via mcon $x 2.14
    rect m1 [expr {$x - 0.13}] 2.0 [expr {$x + 0.13}] [expr {$inp_y + 0.13}]
    via via1 $x $y
}
foreach {x y net} [list -$feed_x $inp_y INP $feed_x $inn_y INN] {
    rect m3 [expr {$x - 0.2}] [expr {$inn_y - 0.2}] [expr {$x + 0.2}] $north
    via via2 $x $y
    label_on $net metal3 $x [expr {$north - 0.2}]
}

# INTEGRATING CAPACITORS
# Bottom-plate straps face outwards. Both top-plate straps run down to the DRN level and cross
# the other drain's track once.
set cap_x 9.2
set cap_y 1.1
set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 6 l 6 nx 1 ny 1 tconnect 1 bconnect 1}]
place cap_mim_w6 -$cap_x $cap_y {sky130::sky130_fd_pr__cap_mim_m3_1_draw $params} h
place cap_mim_w6 $cap_x $cap_y {sky130::sky130_fd_pr__cap_mim_m3_1_draw $params}
set drn_y [lindex [levels drains DRN] 0]
set drains_vss_y [lindex [levels drains VSS] 0]
foreach sign {-1 1} net {DRP DRN} {
    set x [expr {$sign * ($cap_x - 0.73)}]
    rect m4 [expr {$x - 0.26}] [expr {$drn_y - 0.2}] [expr {$x + 0.26}] [expr {$cap_y - 2.5}]
    via via3 $x [lindex [levels drains $net] 0]
    dict lappend reach [list drains $net] $x
    set x [expr {$sign * ($cap_x + 3.67)}]
    rect m4 [expr {$x - 0.24}] [expr {$drains_vss_y - 0.2}] [expr {$x + 0.24}] [expr {$cap_y - 3.0}]
    via via3 $x $drains_vss_y
}

# SUPPLIES
set vdd_x 18.0
set vss_x 18.8
set south -21.0
foreach sign {-1 1} {
    set x [expr {$sign * $vdd_x}]
    rect m2 [expr {$x - 0.2}] $south [expr {$x + 0.2}] 0.2
    via via1 $x 0
    set x [expr {$sign * $vss_x}]
    rect m2 [expr {$x - 0.2}] $south [expr {$x + 0.2}] [expr {$drains_vss_y + 0.2}]
    foreach channel {drains latch} {
        foreach y [levels $channel VSS] {via via2 $x $y}
        dict lappend reach [list $channel VSS] $x
    }
}
rails pmos 13.75 $vdd_x
rails nmos 16.25 $vss_x

# one n-well from the input pair to the PMOS row
rect nwell -5.8 -7.3 5.8 -2.8

# TRACKS
# DRP, DRN and the two TAIL tracks around them span the same width. Each drain then sees the
# same length of TAIL and of the other drain.
foreach net {TAIL DRP DRN} {
    dict lappend reach [list drains $net] [expr {0.73 - $cap_x}] [expr {$cap_x - 0.73}]
}
dict lappend reach {latch OUTN} -$vss_x
dict lappend reach {latch OUTP} $vss_x
dict for {key xs} $reach {
    lassign $key channel net
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    foreach y [levels $channel $net] {
        rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}

# PORTS
rect m2 -0.88 $south -0.62 -8.15   ;# CLK, from the PMOS gate through the NMOS gate
label_on CLK metal2 -0.75 [expr {$south + 0.2}]
label_on VDD metal2 -$vdd_x [expr {$south + 0.2}]
label_on VSS metal2 -$vss_x [expr {$south + 0.2}]
label_on OUTN metal3 [expr {-$vss_x - 0.1}] [lindex [levels latch OUTN] 0]
label_on OUTP metal3 [expr {$vss_x + 0.1}] [lindex [levels latch OUTP] 0]

# OUTPUT
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
