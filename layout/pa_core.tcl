# pa_core drawn from the kit's device generators, written to build/layout/pa_core.gds

# fingers and finger widths (um)
# Thin fingers at L 0.15 stay clear of the 3 to 5 um model bin and of every bin edge.
set switch_fingers 280
set switch_finger_width 2.5
set replica_fingers 2
set driver_fingers 30
set driver_finger_width 2.5
# the output cascode is two devices of half the fingers each, 1.01 mm at most apiece
set cascode_fingers 192
set cascode_finger_width 10.4
# output cascode segments in turn-on order
set segment_fingers {24 12 23 133}
# Segment 2 also owns a trim device of one 6.2 um finger, 0.6 of a full finger.
set trim_width 6.2
set driver_cascode_fingers 10
set driver_cascode_finger_width 10.4

set thin_length 0.15
set thick_length 0.5
set gds_file build/layout/pa_core.gds

# floorplan (um)
set vss_height 3.0
set drain_height 3.0
set stack_gap 4.5
set island_gap 0.3
set device_gap 0.6
set column_gap 2.5
# room at the right end of the cascode row for the segment gate drivers and their decoupling
set driver_room 40.0

# helpers, in um
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc tag {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

proc odd {numbers} {
    lmap n $numbers {expr {$n % 2 ? $n : [continue]}}
}

proc even {numbers} {
    lmap n $numbers {expr {$n % 2 ? [continue] : $n}}
}

proc range {first last} {
    set numbers {}
    for {set n $first} {$n <= $last} {incr n} {lappend numbers $n}
    return $numbers
}

# substrate tap strip with li and mcon, horizontal or vertical
proc tap {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::subconn_draw
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::mcon_draw
}

# Generate a device cell and read back its diffusion and strip contacts, in the cell's own um.
proc generate {model args} {
    set thick [string match *g5v0d10v5 $model]
    set cell [magic::gencell_makecell sky130::$model {*}$args guard 0 viasrc 100 viadrn 100 viagate 0]
    load $cell
    select top cell
    box values {*}[select bbox]
    select area [expr {$thick ? "mvndiff" : "ndiff"}]
    set diffusion [lmap v [select bbox] {magic::i2u $v}]
    select top cell
    box values {*}[select bbox]
    select area [expr {$thick ? "mvndc" : "ndc"}]
    set contacts [lmap v [select bbox] {magic::i2u $v}]
    select clear
    load devices
    set nf [dict get $args nf]
    set l [dict get $args l]
    dict create cell $cell nf $nf l $l \
        pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.17) / $nf}] \
        first [expr {[lindex $contacts 0] + 0.085}] \
        diffusion $diffusion \
        pad_half [expr {max($l, 0.33) / 2}]
}

# Place a generated device with its diffusion's lower left corner at x y. Returns strip and gate
# centres and the diffusion's edges in the top cell's um.
proc place {name device x y} {
    lassign [dict get $device diffusion] dx0 dy0 dx1 dy1
    set ox [expr {$x - $dx0}]
    set oy [expr {$y - $dy0}]
    getcell [dict get $device cell] child 0 0 parent [um $ox] [um $oy]
    identify $name
    set pitch [dict get $device pitch]
    set strips {}
    set gates {}
    for {set k 0} {$k <= [dict get $device nf]} {incr k} {
        lappend strips [expr {$ox + [dict get $device first] + $k * $pitch}]
    }
    foreach strip [lrange $strips 0 end-1] {
        lappend gates [expr {$strip + $pitch / 2}]
    }
    dict merge $device [dict create strips $strips gates $gates \
        left $x right [expr {$x + $dx1 - $dx0}] bottom $y top [expr {$y + $dy1 - $dy0}]]
}

proc strip {placed k} {
    lindex [dict get $placed strips] $k
}

proc gate {placed k} {
    lindex [dict get $placed gates] $k
}

proc last_strip {placed} {
    dict get $placed nf
}

# y span from d0 to d1 um out from the diffusion's top or bottom edge
proc band {placed side d0 d1} {
    if {$side eq "top"} {
        set edge [dict get $placed top]
        list [expr {$edge + $d0}] [expr {$edge + $d1}]
    } else {
        set edge [dict get $placed bottom]
        list [expr {$edge - $d1}] [expr {$edge - $d0}]
    }
}

# Gate zone, measured out from the diffusion edge: poly and two licon rows, m1 pads with mcon and
# via1, m2 bar, via2, then the m3 and m4 plane's edge. Sheets beyond start at sheet_m1, sheet_m2
# and sheet_m3.
set poly_row {0.11 0.78}
set licon_row {0.19 0.70}
set pad_row {0.16 1.14}
set via1_row {0.79 1.09}
set bar_row {0.64 1.60}
set via2_row {1.22 1.52}
set via3_row {0.40 0.80}
set plane_edge 1.60
set sheet_m1 1.28
set sheet_m2 1.74
set sheet_m3 2.00

# li row over the finger ends on one side, fingers first to last. With contacts "one" the gates
# keep the generator's own poly pads, which contact a thin gate at one end only. With "both" each
# finger end gets a licon pair of its own, and thin fingers share a poly bar, because their pads
# can't stand apart at the finger pitch. Extraction treats a contact area as one node, so the
# licon pairs are drawn apart rather than as one long row.
proc gate_row {placed first last side {contacts one}} {
    global poly_row licon_row
    set half [dict get $placed pad_half]
    set x0 [expr {[gate $placed $first] - $half}]
    set x1 [expr {[gate $placed $last] + $half}]
    lassign [band $placed $side {*}$licon_row] y0 y1
    rect li $x0 $y0 $x1 $y1
    if {$contacts eq "both"} {
        lassign [band $placed $side {*}$poly_row] py0 py1
        if {[dict get $placed l] < 0.26} {
            rect poly $x0 $py0 $x1 $py1
        }
        for {set k $first} {$k <= $last} {incr k} {
            set g [gate $placed $k]
            rect poly [expr {$g - $half}] $py0 [expr {$g + $half}] $py1
            rect pc [expr {$g - $half + 0.08}] $y0 [expr {$g + $half - 0.08}] $y1
        }
    }
    list $x0 $x1
}

# m1 pads with mcon down to the li row between the strips that pass through this side, each
# with via1 up to the m2 bar
proc gate_pads {placed side passing x0 x1} {
    global pad_row licon_row via1_row
    set edges [list $x0]
    foreach k $passing {
        set s [strip $placed $k]
        lappend edges [expr {$s - 0.255}] [expr {$s + 0.255}]
    }
    lappend edges $x1
    lassign [band $placed $side {*}$pad_row] py0 py1
    lassign [band $placed $side {*}$licon_row] cy0 cy1
    lassign [band $placed $side {*}$via1_row] vy0 vy1
    foreach {a b} $edges {
        if {$b - $a < 0.29} continue
        rect m1 $a $py0 $b $py1
        rect mcon [expr {$a + 0.06}] $cy0 [expr {$b - 0.06}] $cy1
        rect via1 $a $vy0 $b $vy1
    }
}

# m1 of the listed strips carried out through the gate zone into the sheet
proc pass_strips {placed side strips} {
    global sheet_m1
    lassign [band $placed $side 0 [expr {$sheet_m1 + 0.3}]] y0 y1
    foreach k $strips {
        set s [strip $placed $k]
        rect m1 [expr {$s - 0.115}] $y0 [expr {$s + 0.115}] $y1
    }
}

# via squares in a row, apart, so that each joins its two layers at its own place
proc via_row {via x0 y0 x1 y1 {pitch 1.0}} {
    set size [expr {$y1 - $y0}]
    for {set x $x0} {$x + $size <= $x1} {set x [expr {$x + $pitch}]} {
        rect $via $x $y0 [expr {$x + $size}] $y1
    }
}

# m2 bar over one side's pads and via2 up to the plane
proc gate_bar {placed side x0 x1} {
    global bar_row via2_row
    lassign [band $placed $side {*}$bar_row] y0 y1
    rect m2 $x0 $y0 $x1 $y1
    lassign [band $placed $side {*}$via2_row] y0 y1
    via_row via2 [expr {$x0 + 0.1}] $y0 [expr {$x1 - 0.1}] $y1
}

# m3 and m4 plane over a device and its two gate zones, joined by via3 over both zones
proc gate_plane {placed x0 x1} {
    global plane_edge via3_row
    set y0 [expr {[dict get $placed bottom] - $plane_edge}]
    set y1 [expr {[dict get $placed top] + $plane_edge}]
    rect m3 $x0 $y0 $x1 $y1
    rect m4 $x0 $y0 $x1 $y1
    foreach side {top bottom} {
        lassign [band $placed $side {*}$via3_row] vy0 vy1
        via_row via3 [expr {$x0 + 0.1}] $vy0 [expr {$x1 - 0.1}] $vy1 1.2
    }
    list $x0 $y0 $x1 $y1
}

# Gates of fingers first to last of a device: both rows, pads, bars, and a plane from x0 to x1.
# Returns the plane.
proc gate_span {placed first last top_passing bottom_passing contacts x0 x1} {
    foreach side {top bottom} passing [list $top_passing $bottom_passing] {
        lassign [gate_row $placed $first $last $side $contacts] row_x0 row_x1
        gate_pads $placed $side $passing $row_x0 $row_x1
        pass_strips $placed $side $passing
        gate_bar $placed $side $row_x0 $row_x1
    }
    gate_plane $placed $x0 $x1
}

# gates of a whole device
proc gates {placed top_passing bottom_passing {contacts one}} {
    set last [expr {[dict get $placed nf] - 1}]
    gate_span $placed 0 $last $top_passing $bottom_passing $contacts \
        [expr {[dict get $placed left] - 0.1}] [expr {[dict get $placed right] + 0.1}]
}

# metal sheet from m1 up to the listed layer, with the gate zone's clearances on the side facing
# the device, and a grid of vias between its layers
proc sheet {layers x0 x1 y0 y1 {ends {}}} {
    global sheet_m1 sheet_m2 sheet_m3
    set clear [dict create m1 $sheet_m1 m2 $sheet_m2 m3 $sheet_m3 m4 $sheet_m3]
    set spans {}
    foreach layer $layers {
        set a $y0
        set b $y1
        if {"below" in $ends} {set a [expr {$y0 + [dict get $clear $layer] - $sheet_m1}]}
        if {"above" in $ends} {set b [expr {$y1 - [dict get $clear $layer] + $sheet_m1}]}
        rect $layer $x0 $a $x1 $b
        dict set spans $layer [list $a $b]
    }
    set a [expr {[tcl::mathfunc::max {*}[lmap span [dict values $spans] {lindex $span 0}]] + 0.2}]
    set b [expr {[tcl::mathfunc::min {*}[lmap span [dict values $spans] {lindex $span 1}]] - 0.2}]
    via_grid $layers [expr {$x0 + 0.2}] $a [expr {$x1 - 0.2}] $b
}

# Via squares on a grid. Via2 shares m2 with via1 and m3 with via3, so its columns sit halfway
# between theirs.
proc via_grid {layers x0 y0 x1 y1 {pitch 1.2}} {
    set size 0.36
    foreach lower [lrange $layers 0 end-1] {
        set via [dict get {m1 via1 m2 via2 m3 via3} $lower]
        set shift [expr {$via eq "via2" ? $pitch / 2 : 0}]
        for {set y $y0} {$y + $size <= $y1} {set y [expr {$y + $pitch}]} {
            via_row $via [expr {$x0 + $shift}] $y $x1 [expr {$y + $size}] $pitch
        }
    }
}

units internal
snap internal
load devices

# devices
set thin {w %s l %s nf %d}
set switch_half [expr {$switch_fingers / 2}]
set switch_device [generate sky130_fd_pr__nfet_01v8 \
    {*}[format $thin $switch_finger_width $thin_length $switch_half]]
set replica_device [generate sky130_fd_pr__nfet_01v8 \
    {*}[format $thin $switch_finger_width $thin_length $replica_fingers]]
set dummy_device [generate sky130_fd_pr__nfet_01v8 \
    {*}[format $thin $switch_finger_width $thin_length 1] topc 1 botc 1]
set driver_device [generate sky130_fd_pr__nfet_01v8 \
    {*}[format $thin $driver_finger_width $thin_length $driver_fingers]]
set thick {w %s l %s nf %d topc 1 botc 1}
set cascode_device [generate sky130_fd_pr__nfet_g5v0d10v5 \
    {*}[format $thick $cascode_finger_width $thick_length [expr {$cascode_fingers / 2}]]]
set driver_cascode_device [generate sky130_fd_pr__nfet_g5v0d10v5 \
    {*}[format $thick $driver_cascode_finger_width $thick_length $driver_cascode_fingers]]
set trim_device [generate sky130_fd_pr__nfet_g5v0d10v5 \
    {*}[format $thick $trim_width $thick_length 1]]

proc width {device} {
    lassign [dict get $device diffusion] x0 y0 x1 y1
    expr {$x1 - $x0}
}

proc height {device} {
    lassign [dict get $device diffusion] x0 y0 x1 y1
    expr {$y1 - $y0}
}

# floorplan
# Thin devices sit on one row above the vss sheet and thick ones on a row above the sw_x sheet.
# The switch is split around the replica and its dummies, and the driver stands to its left.
# The trim device stands at the left edge of the driver room, level with the tops of the cascodes,
# and nothing else is drawn in the room, between the vss sheet and the top taps.
set thin_bottom [expr {$vss_height + $sheet_m1}]
set thin_top [expr {$thin_bottom + max([height $switch_device], [height $driver_device])}]
set thick_bottom [expr {$thin_top + $stack_gap}]
set left_column 0.0
set driver_x 2.0
set drv [place driver $driver_device $driver_x $thin_bottom]
set dcas_x [expr {$driver_x + ([width $driver_device] - [width $driver_cascode_device]) / 2}]
set dcas [place driver_cascode $driver_cascode_device $dcas_x $thick_bottom]

set switch_width [expr {2 * [width $switch_device] + 2 * [width $dummy_device] \
    + [width $replica_device] + 4 * $island_gap}]
set cascode_width [expr {2 * [width $cascode_device] + $device_gap}]
set main_left [expr {max([dict get $drv right], [dict get $dcas right]) + $column_gap}]
set main_centre [expr {$main_left + max($switch_width, $cascode_width) / 2}]

set x [expr {$main_centre - $switch_width / 2}]
set sw_a [place switch_a $switch_device $x $thin_bottom]
set dummy_a [place dummy_a $dummy_device [expr {[dict get $sw_a right] + $island_gap}] $thin_bottom]
set rep [place replica $replica_device [expr {[dict get $dummy_a right] + $island_gap}] $thin_bottom]
set dummy_b [place dummy_b $dummy_device [expr {[dict get $rep right] + $island_gap}] $thin_bottom]
set sw_b [place switch_b $switch_device [expr {[dict get $dummy_b right] + $island_gap}] $thin_bottom]

set x [expr {$main_centre - $cascode_width / 2}]
set cas_a [place cascode_a $cascode_device $x $thick_bottom]
set cas_b [place cascode_b $cascode_device [expr {[dict get $cas_a right] + $device_gap}] $thick_bottom]
set trim_y [expr {[dict get $cas_b top] - [height $trim_device]}]
set trim [place trim $trim_device [expr {[dict get $cas_b right] + $device_gap}] $trim_y]

set main_right [expr {max([dict get $sw_b right], [dict get $cas_b right])}]
set right_column [expr {$main_right + $driver_room + 2.0}]
set cell_top [expr {max([dict get $cas_a top], [dict get $dcas top]) + $sheet_m1 + $drain_height + 1.0}]

# The devices are flattened into pa_core, so that the gate rows drawn below merge with the
# generator's own poly contacts into one licon array.
flatten pa_core
load pa_core

# switch: drains (odd strips) out at the top, vss (even strips) at the bottom
set switch_strips [range 0 $switch_half]
set sw_gate_planes {}
foreach device [list $sw_a $sw_b] {
    lappend sw_gate_planes [gates $device [odd $switch_strips] [even $switch_strips] both]
}

# dummies: both strips and both gate pads on vss
foreach device [list $dummy_a $dummy_b] {
    set s0 [expr {[strip $device 0] - 0.115}]
    set s1 [expr {[strip $device 1] + 0.115}]
    set g [gate $device 0]
    foreach side {top bottom} {
        lassign [band $device $side 0 [lindex $pad_row 1]] y0 y1
        rect m1 $s0 $y0 $s1 $y1
        lassign [band $device $side 0.19 0.36] y0 y1
        rect mcon [expr {$g - 0.085}] $y0 [expr {$g + 0.085}] $y1
    }
    # one block down to the sheet, because two strip legs under the pad enclose an m1 hole
    lassign [band $device bottom 0 [expr {$sheet_m1 + 0.3}]] y0 y1
    rect m1 $s0 $y0 $s1 $y1
}

# replica: diode-connected, bias on the odd strips and the gate, vss on the even strips
# Its vss strips reach the vss sheet through via1 and m2, because the bias line leaves in m1
# below it.
set replica_strips [range 0 $replica_fingers]
set replica_last [expr {$replica_fingers - 1}]
foreach side {top bottom} {
    lassign [gate_row $rep 0 $replica_last $side both] x0 x1
    set x0 [expr {min($x0, [strip $rep 0] - 0.115)}]
    set x1 [expr {max($x1, [strip $rep $replica_fingers] + 0.115)}]
    lassign [band $rep $side {*}$pad_row] y0 y1
    rect m1 $x0 $y0 $x1 $y1
    lassign [band $rep $side {*}$licon_row] y0 y1
    rect mcon [expr {$x0 + 0.06}] $y0 [expr {$x1 - 0.06}] $y1
    lassign [band $rep $side 0 0.3] y0 y1
    foreach k [odd $replica_strips] {
        set s [strip $rep $k]
        rect m1 [expr {$s - 0.115}] $y0 [expr {$s + 0.115}] $y1
    }
}
set replica_y0 [expr {[dict get $rep bottom] + 0.2}]
set replica_y1 [expr {[dict get $rep top] - 0.2}]
foreach k [even $replica_strips] {
    set s [strip $rep $k]
    rect m1 [expr {$s - 0.13}] [expr {$replica_y0 - 0.03}] [expr {$s + 0.13}] [expr {$replica_y1 + 0.03}]
    rect via1 [expr {$s - 0.13}] $replica_y0 [expr {$s + 0.13}] $replica_y1
    rect m2 [expr {$s - 0.13}] [expr {$vss_height - 0.5}] [expr {$s + 0.13}] [expr {$replica_y1 + 0.05}]
}
set bias_x [strip $rep 1]
rect m1 [expr {$bias_x - 0.15}] 0 [expr {$bias_x + 0.15}] [dict get $rep bottom]
tag bias m1 [expr {$bias_x - 0.15}] 0 [expr {$bias_x + 0.15}] 0.5

# switch gate bars across the replica island
# The top bar runs on over the replica's bias bar. The bottom one breaks for the replica's vss
# stubs, and the plane joins the two halves there.
set bar_x0 [expr {[dict get $sw_a right] - 0.5}]
set bar_x1 [expr {[dict get $sw_b left] + 0.5}]
lassign [band $sw_a top {*}$bar_row] y0 y1
rect m2 $bar_x0 $y0 $bar_x1 $y1
set gap_x0 [expr {[strip $rep 0] - 0.13 - 0.3}]
set gap_x1 [expr {[strip $rep $replica_fingers] + 0.13 + 0.3}]
lassign [band $sw_a bottom {*}$bar_row] y0 y1
rect m2 $bar_x0 $y0 $gap_x0 $y1
rect m2 $gap_x1 $y0 $bar_x1 $y1
lassign [lindex $sw_gate_planes 0] x0 y0
lassign [lindex $sw_gate_planes 1] - - x1 y1
rect m3 $x0 $y0 $x1 $y1
rect m4 $x0 $y0 $x1 $y1
tag sw_gate m4 [expr {$bias_x - 0.5}] [expr {($y0 + $y1) / 2 - 0.5}] [expr {$bias_x + 0.5}] [expr {($y0 + $y1) / 2 + 0.5}]

# driver: drv_x (odd strips) out at the top, vss (even strips) at the bottom
set driver_strips [range 0 $driver_fingers]
lassign [gates $drv [odd $driver_strips] [even $driver_strips] both] x0 y0 x1 y1
tag drv_gate m4 $x0 [expr {($y0 + $y1) / 2 - 0.5}] [expr {$x0 + 1.0}] [expr {($y0 + $y1) / 2 + 0.5}]

# cascodes: drains (odd strips) out at the top, sources (even strips) at the bottom
set dcas_strips [range 0 $driver_cascode_fingers]
set planes [dict create drv_cascode_gate [list [gates $dcas [odd $dcas_strips] [even $dcas_strips] both]]]
set cascode_half [expr {$cascode_fingers / 2}]
set cascode_strips [range 0 $cascode_half]
dict lappend planes seg_gate3 [gates $cas_a [odd $cascode_strips] [even $cascode_strips] both]

# Segment 3 holds cascode_a and the left end of cascode_b. Segments 2, 1 and 0 follow it along
# cascode_b, so that the smallest stand next to the driver room. Neighbouring planes stop 0.2 um
# either side of the strip between them, because m3 and m4 need 0.3 um of space.
set first [expr {[lindex $segment_fingers 3] - $cascode_half}]
set spans [list 3 0 [expr {$first - 1}]]
foreach segment {2 1 0} {
    set last [expr {$first + [lindex $segment_fingers $segment] - 1}]
    lappend spans $segment $first $last
    set first [expr {$last + 1}]
}
if {$first != $cascode_half} {
    error "segments of [join $segment_fingers +] fingers do not fill the cascode"
}
foreach {segment first last} $spans {
    set strips [range $first [expr {$last + 1}]]
    if {$first == 0} {
        set x0 [expr {[dict get $cas_b left] - 0.1}]
    } else {
        set x0 [expr {[strip $cas_b $first] + 0.2}]
    }
    if {$last == $cascode_half - 1} {
        set x1 [expr {[dict get $cas_b right] + 0.1}]
    } else {
        set x1 [expr {[strip $cas_b [expr {$last + 1}]] - 0.2}]
    }
    dict lappend planes seg_gate$segment \
        [gate_span $cas_b $first $last [odd $strips] [even $strips] both $x0 $x1]
}

# Trim device on seg_gate2, joined by an m5 strap over segments 1 and 0. The strap lands on the
# trim device's middle, clear of its via3 rows and of the gate labels.
set trim_plane [gates $trim {1} {0} both]
lassign [lindex [dict get $planes seg_gate2] 0] - - segment2_right
set strap_y [expr {([dict get $trim bottom] + [dict get $trim top]) / 2}]
set strap_y0 [expr {$strap_y - 0.8}]
set strap_y1 [expr {$strap_y + 0.8}]
rect m5 [expr {$segment2_right - 4.6}] $strap_y0 [expr {[lindex $trim_plane 2] + 0.2}] $strap_y1
via_row via4 [expr {$segment2_right - 4.4}] [expr {$strap_y - 0.6}] [expr {$segment2_right - 0.2}] [expr {$strap_y + 0.6}] 2.0
set x [expr {([lindex $trim_plane 0] + [lindex $trim_plane 2]) / 2}]
rect via4 [expr {$x - 0.6}] [expr {$strap_y - 0.6}] [expr {$x + 0.6}] [expr {$strap_y + 0.6}]

# segment 3's two planes and bottom bars joined across the gap between the devices
set x0 [expr {[dict get $cas_a right] - 0.5}]
set x1 [expr {[dict get $cas_b left] + 0.5}]
lassign [band $cas_a bottom {*}$bar_row] y0 y1
rect m2 $x0 $y0 $x1 $y1
set y0 [expr {$thick_bottom - $plane_edge}]
set y1 [expr {[dict get $cas_a top] + $plane_edge}]
rect m3 $x0 $y0 $x1 $y1
rect m4 $x0 $y0 $x1 $y1

# each cascode gate labelled once, halfway along its planes
set label_y [expr {($thick_bottom + [dict get $cas_a top]) / 2}]
dict for {name pieces} $planes {
    set x [expr {([lindex $pieces 0 0] + [lindex $pieces end 2]) / 2}]
    tag $name m4 [expr {$x - 0.5}] [expr {$label_y - 0.5}] [expr {$x + 0.5}] [expr {$label_y + 0.5}]
}

# sheets
# vss below the thin row, with a slot in its m1 for the bias line
set sheet_x0 [expr {$left_column + 0.1}]
set sheet_x1 [expr {$right_column - 0.1}]
set slot_x0 [expr {$bias_x - 0.15 - 0.3}]
set slot_x1 [expr {$bias_x + 0.15 + 0.3}]
sheet {m1 m2 m3 m4} $sheet_x0 $slot_x0 0 $vss_height above
sheet {m1 m2 m3 m4} $slot_x1 $sheet_x1 0 $vss_height above
rect m2 $slot_x0 0 $slot_x1 [expr {$vss_height + $sheet_m1 - $sheet_m2}]
rect m3 $slot_x0 0 $slot_x1 [expr {$vss_height + $sheet_m1 - $sheet_m3}]
rect m4 $slot_x0 0 $slot_x1 [expr {$vss_height + $sheet_m1 - $sheet_m3}]
tag vss m4 [expr {$slot_x1 + 0.5}] 1.0 [expr {$slot_x1 + 1.5}] 2.0

# sw_x and drv_x between the rows
# Their labels sit on a cascode source strip just above the sheet.
set gap_y0 [expr {$thin_top + $sheet_m1}]
set gap_y1 [expr {$thick_bottom - $sheet_m1}]
set label_y0 [expr {$gap_y1 + 0.05}]
set label_y1 [expr {$gap_y1 + 0.25}]
set s [strip $cas_b 0]
tag sw_x m1 [expr {$s - 0.1}] $label_y0 [expr {$s + 0.1}] $label_y1
set s [strip $dcas 0]
tag drv_x m1 [expr {$s - 0.1}] $label_y0 [expr {$s + 0.1}] $label_y1

# sw_x sheet: switch drains to cascode sources, rising at the right end to the trim device
# tests/faults/fault_layout.patch deletes this block, so remake the patch when it changes.
set x0 [expr {min([dict get $sw_a left], [dict get $cas_a left]) - 0.3}]
set x1 [expr {max([dict get $sw_b right], [dict get $cas_b right]) + 0.3}]
sheet {m1 m2} $x0 $x1 $gap_y0 $gap_y1 {below above}
set x0 $x1
set x1 [expr {[dict get $trim right] + 0.3}]
sheet {m1 m2} $x0 $x1 $gap_y0 [expr {[dict get $trim bottom] - $sheet_m1}] {below above}

# drv_x sheet
set x0 [expr {min([dict get $drv left], [dict get $dcas left]) - 0.3}]
set x1 [expr {max([dict get $drv right], [dict get $dcas right]) + 0.3}]
sheet {m1 m2} $x0 $x1 $gap_y0 $gap_y1 {below above}

# drain and drv_drain above the thick row
set y0 [expr {[dict get $cas_a top] + $sheet_m1}]
set y1 [expr {$y0 + $drain_height}]
set x0 [expr {[dict get $cas_a left] - 0.3}]
set x1 [expr {[dict get $trim right] + 0.3}]
sheet {m1 m2 m3 m4} $x0 $x1 $y0 $y1 below
set drain_x [expr {([dict get $cas_a right] + [dict get $cas_b left]) / 2}]
tag drain m4 [expr {$drain_x - 0.5}] [expr {$y1 - 1.0}] [expr {$drain_x + 0.5}] $y1
set y0 [expr {[dict get $dcas top] + $sheet_m1}]
set x0 [expr {min([dict get $drv left], [dict get $dcas left]) - 0.3}]
set x1 [expr {max([dict get $drv right], [dict get $dcas right]) + 0.3}]
sheet {m1 m2} $x0 $x1 $y0 [expr {$y0 + $drain_height}] below
tag drv_drain m2 $x0 [expr {$y0 + $drain_height - 1.0}] [expr {$x0 + 1.0}] [expr {$y0 + $drain_height}]

# substrate taps: a row under the vss sheet, a row above the drain sheets and a column at each
# side, all on vss in m1
tap $left_column 0.2 $slot_x0 0.37
tap $slot_x1 0.2 $right_column 0.37
rect li [expr {$slot_x0 - 0.1}] 0.2 [expr {$slot_x1 + 0.1}] 0.37
set top_row [expr {$cell_top - 0.5}]
tap $left_column $top_row $right_column [expr {$top_row + 0.17}]
rect m1 [expr {$left_column - 0.1}] [expr {$top_row - 0.1}] [expr {$right_column + 0.1}] [expr {$top_row + 0.27}]
foreach x [list $left_column $right_column] {
    tap [expr {$x - 0.085}] 0.2 [expr {$x + 0.085}] [expr {$top_row + 0.17}]
    rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$top_row + 0.27}]
}

file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
