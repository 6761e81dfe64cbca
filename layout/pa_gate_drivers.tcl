# pa_gate_drivers drawn from the kit's device generators, written to build/layout/pa_gate_drivers.gds

# blocks left to right, as their segments lie in the core: name, cascode fingers, inverter size,
# power-down fingers, gate port, enable, decoupling columns
# The inverter's pfet is two fingers of the nfet's width for each unit of size.
set blocks {
    {drv  10   1 2  drv_cascode_gate drv_on  1}
    {seg3 133  6 22 seg_gate3        seg_on3 9}
    {seg2 23   1 4  seg_gate2        seg_on2 2}
    {seg1 12   1 2  seg_gate1        seg_on1 1}
    {seg0 24   1 4  seg_gate0        seg_on0 2}
}

# devices (um)
set finger_width 5.0
set gate_length 0.5
set bias_width 2.0
set enable_p_width 4.0
set enable_n_width 2.0
set park_length 12.9
set bias_length 12.5

# Decoupling, one stacked square a cascode finger: cap_mim_m3_1 between the m3 plate (vdd) and
# the m4 plate (gate), and cap_mim_m3_2 between the m4 plate and the m5 sheet (vdd).
set unit_side 11.33
set unit_gap 1.0
set array_rows 15
set plate_margin 0.2

# Gate plates stay 1.2 um apart and 1.34 um from any cap2m on another m4, as the kit's MIM rules
# ask of bottom plates (cap2m.2b and cap2m.11).
set plate_gap 1.2

set cell_width 214.0
set gds_file build/layout/pa_gate_drivers.gds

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

# contact drawn by the kit's helper, which adds the metal surrounds
proc via {kind x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::${kind}_draw
}

# via squares in a row or a column, each a contact of its own
proc via_line {kind x0 y0 x1 y1 size pitch} {
    if {$x1 - $x0 >= $y1 - $y0} {
        set y [expr {($y0 + $y1 - $size) / 2}]
        for {set x $x0} {$x + $size <= $x1 + 1e-6} {set x [expr {$x + $pitch}]} {
            via $kind $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    } else {
        set x [expr {($x0 + $x1 - $size) / 2}]
        for {set y $y0} {$y + $size <= $y1 + 1e-6} {set y [expr {$y + $pitch}]} {
            via $kind $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
}

# via1 and via2 side by side on one m2 pad, from m1 at x1 to m3 at x2
proc m1_to_m3 {x1 x2 y} {
    via via1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x1 + 0.13}] [expr {$y + 0.13}]
    via via2 [expr {$x2 - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.19}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.19}]
}

proc via2_at {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# vertical m3 line, recorded so that no two lines of different nets meet
set columns {}
proc column {net x y0 y1} {
    global columns
    set a [expr {min($y0, $y1) - 0.5}]
    set b [expr {max($y0, $y1) + 0.5}]
    foreach {other ox oa ob} $columns {
        if {$other ne $net && abs($ox - $x) < 0.7 && $a < $ob && $oa < $b} {
            error "m3 column $net at $x meets $other at $ox"
        }
    }
    lappend columns $net $x $a $b
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1)}] [expr {$x + 0.2}] [expr {max($y0, $y1)}]
}

proc centre {span} {
    expr {([lindex $span 0] + [lindex $span 1]) / 2.0}
}

# tap strips: li, contacts and m1 over the diffusion
proc ptap {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::mvsubconn_draw
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::mcon_draw
}

proc ntap {x0 y0 x1 y1} {
    rect mvnsc $x0 $y0 $x1 $y1
    rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    rect mvnsd [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::mcon_draw
}

# Generate a device cell and read back, in the cell's own um, its diffusion, its contact strips
# and its row of gate contacts (top or bottom).
set generated {}
proc generate {model w nf side} {
    global generated gate_length
    set key [list $model $w $nf $side]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set pads [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [magic::gencell_makecell sky130::$model w $w l $gate_length nf $nf {*}$pads \
        guard 0 viasrc 100 viadrn 100 viagate 100]
    set p [string match *pfet* $model]
    load $cell
    set bounds {}
    foreach layer [list [expr {$p ? "mvpdiff" : "mvndiff"}] [expr {$p ? "mvpdc" : "mvndc"}] pc] {
        select top cell
        box values {*}[select bbox]
        select area $layer
        dict set bounds $layer [lmap v [select bbox] {magic::i2u $v}]
        select clear
    }
    load devices
    set contacts [lindex [dict values $bounds] 1]
    set device [dict create cell $cell nf $nf w $w side $side \
        diffusion [lindex [dict values $bounds] 0] \
        first [expr {[lindex $contacts 0] + 0.085}] \
        pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.17) / $nf}] \
        pads [list [lindex [dict get $bounds pc] 1] [lindex [dict get $bounds pc] 3]]]
    dict set generated $key $device
    return $device
}

proc width {device} {
    lassign [dict get $device diffusion] x0 y0 x1 y1
    expr {$x1 - $x0}
}

# Place a device with its diffusion's lower left corner at x y. Returns strip and gate centres,
# the gate contact row and the diffusion's edges in the top cell's um.
proc place {device x y} {
    lassign [dict get $device diffusion] dx0 dy0 dx1 dy1
    set ox [expr {$x - $dx0}]
    set oy [expr {$y - $dy0}]
    getcell [dict get $device cell] child 0 0 parent [um $ox] [um $oy]
    set pitch [dict get $device pitch]
    set strips {}
    for {set k 0} {$k <= [dict get $device nf]} {incr k} {
        lappend strips [expr {$ox + [dict get $device first] + $k * $pitch}]
    }
    set gates [lmap s [lrange $strips 0 end-1] {expr {$s + $pitch / 2}}]
    lassign [dict get $device pads] py0 py1
    dict merge $device [dict create strips $strips gates $gates \
        pads [list [expr {$oy + $py0}] [expr {$oy + $py1}]] \
        left $x right [expr {$x + $dx1 - $dx0}] bottom $y top [expr {$y + $dy1 - $dy0}]]
}

proc strip {placed k} {
    lindex [dict get $placed strips] $k
}

# m2 bar over the lower or upper half of the diffusion
proc bar {placed half} {
    set y0 [dict get $placed bottom]
    set y1 [dict get $placed top]
    set yc [expr {($y0 + $y1) / 2}]
    if {$half eq "lower"} {
        list [expr {$y0 + 0.25}] [expr {$yc - 0.15}]
    } else {
        list [expr {$yc + 0.15}] [expr {$y1 - 0.25}]
    }
}

# Strips to the two m2 bars, even strips below and odd strips above. Returns the bars' x span.
proc bars {placed} {
    set x0 [expr {[strip $placed 0] - 0.2}]
    set x1 [expr {[strip $placed end] + 0.2}]
    foreach half {lower upper} parity {0 1} {
        lassign [bar $placed $half] y0 y1
        rect m2 $x0 $y0 $x1 $y1
        set k 0
        foreach s [dict get $placed strips] {
            if {$k % 2 == $parity} {
                via via1 [expr {$s - 0.13}] [expr {$y0 + 0.1}] [expr {$s + 0.13}] [expr {$y1 - 0.1}]
            }
            incr k
        }
    }
    list $x0 $x1
}

# m1 bar over the gate contacts, widened away from the diffusion for via1, from x0 to x1 at least
proc gate_bar {placed {x0 {}} {x1 {}}} {
    lassign [dict get $placed pads] py0 py1
    set gates [dict get $placed gates]
    set a [expr {[lindex $gates 0] - 0.25}]
    set b [expr {[lindex $gates end] + 0.25}]
    if {$x0 ne {}} {set a [expr {min($a, $x0)}]}
    if {$x1 ne {}} {set b [expr {max($b, $x1)}]}
    if {[dict get $placed side] eq "top"} {
        rect m1 $a [expr {$py0 - 0.03}] $b [expr {$py1 + 0.3}]
    } else {
        rect m1 $a [expr {$py0 - 0.3}] $b [expr {$py1 + 0.03}]
    }
}

# centre of the via1 row on a gate bar
proc gate_via_y {placed} {
    lassign [dict get $placed pads] py0 py1
    expr {[dict get $placed side] eq "top" ? $py1 + 0.13 : $py0 - 0.13}
}

# via1 on a gate bar and an m2 stub from it to a track
proc gate_stub {placed x track} {
    set y [gate_via_y $placed]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lassign $track t0 t1
    rect m2 [expr {$x - 0.15}] [expr {min($y, $t0)}] [expr {$x + 0.15}] [expr {max($y, $t1)}]
}

proc track {span x0 x1} {
    lassign $span y0 y1
    rect m2 [expr {min($x0, $x1) - 0.3}] $y0 [expr {max($x0, $x1) + 0.3}] $y1
}

# Drawn upside down, with the decoupling arrays along y = 0 and three bands of drivers above them,
# then flipped at the end so that the gate plates reach the top edge and the logic inputs the
# bottom edge. seg3's devices are folded into a tail (band 1) and a head (band 2), and the other
# drivers share band 3 with the enable.
units internal
snap internal
load devices

# vertical floorplan (um from the plates' edge)
set pitch [expr {$unit_side + $unit_gap}]
set array_bottom 2.0
set array_top [expr {$array_bottom + ($array_rows - 1) * $pitch + $unit_side}]
set plate_top [expr {$array_top + 2.6}]

set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set probe_n [generate $nfet $finger_width 1 top]
set probe_p [generate $pfet $finger_width 1 bottom]
lassign [dict get $probe_n diffusion] - ny0 - -
lassign [dict get $probe_n pads] - npy1
lassign [dict get $probe_p diffusion] - py0 - -
lassign [dict get $probe_p pads] ppy0 -
set n_pads [expr {$npy1 - $ny0}]
set p_pads [expr {$py0 - $ppy0}]

# Rows of a band above its base, set as globals for the drawing procs, with the feed bar just
# under the base. Returns the spans that the rails and buses need.
proc band_rows {base} {
    global n_pads p_pads finger_width feed_bar vss_rail row_n drive_track clamp_track on_track \
        row_p p_top vdd_rail nwell_span line_a line_b line_c bias_bus enable_bus on_bus cell_top
    set feed_bar [list [expr {$base - 1.2}] [expr {$base - 0.2}]]
    set vss_rail [list [expr {$base + 0.4}] [expr {$base + 1.6}]]
    set row_n [expr {$base + 2.4}]
    set gate_top [expr {$row_n + $n_pads + 0.3}]
    set drive_track [list [expr {$gate_top + 0.35}] [expr {$gate_top + 0.75}]]
    set clamp_track [list [expr {$gate_top + 1.05}] [expr {$gate_top + 1.45}]]
    set on_track [list [expr {$gate_top + 1.75}] [expr {$gate_top + 2.15}]]
    set row_p [expr {$gate_top + 2.8 + $p_pads}]
    set p_top [expr {$row_p + $finger_width}]
    set vdd_rail [list [expr {$p_top + 0.3}] [expr {$p_top + 1.4}]]
    set nwell_span [list [expr {$row_p - 0.8}] [expr {$p_top + 1.9}]]

    # resistor lines, one above the other: rpark, then the two halves of rbias
    set line_c [expr {$p_top + 3.6}]
    set line_b [expr {$line_c + 2.0}]
    set line_a [expr {$line_c + 4.0}]
    set bias_bus [list [expr {$line_a + 1.3}] [expr {$line_a + 1.8}]]
    set enable_bus [list [expr {$line_a + 2.2}] [expr {$line_a + 2.7}]]
    set on_bus [list [expr {$line_a + 3.1}] [expr {$line_a + 3.6}]]
    set cell_top [expr {$line_a + 4.5}]
    dict create vss_rail $vss_rail vdd_rail $vdd_rail nwell_span $nwell_span bias_bus $bias_bus \
        enable_bus $enable_bus on_bus $on_bus top $cell_top
}

# Bands: seg3's tail over the arrays, which needs no resistors or buses, then seg3's head, then
# the rest. The rest feed their plates through bars at levels of their own under band 3.
set level_pitch 1.5
set tail_rows [band_rows $plate_top]
set head_base [expr {[lindex [dict get $tail_rows nwell_span] 1] + 1.0}]
set head_rows [band_rows $head_base]
set main_base [expr {[dict get $head_rows top] + 2 * $level_pitch + 1.2}]
set main_rows [band_rows $main_base]
set cell_height [dict get $main_rows top]

# resistor cells and their lengths along x, heads included
set resistors {}
foreach {name length} [list park $park_length bias $bias_length] {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l $length guard 0]
    load $cell
    select top cell
    lassign [lmap v [select bbox] {magic::i2u $v}] - ry0 - ry1
    select clear
    load devices
    dict set resistors $name [dict create cell $cell span [expr {$ry1 - $ry0}]]
}
set resistor_span [dict get $resistors park span]

# resistor lying along x from x0, centred on y
proc lay_resistor {name x0 y} {
    global resistors
    set span [dict get $resistors $name span]
    getcell [dict get $resistors $name cell] 90 child 0 0 parent [um [expr {$x0 + $span / 2}]] [um $y]
    expr {$x0 + $span}
}

# block widths
set gap 1.6
set side 3.3
proc row_widths {fingers inverter down} {
    global nfet pfet finger_width gap resistor_span
    set down_width [width [generate $nfet $finger_width $down top]]
    set clamp_width [width [generate $nfet $finger_width $fingers top]]
    set inverter_x [expr {2.4 + $down_width + 2 * $clamp_width + 3 * $gap}]
    set n [expr {$inverter_x + [width [generate $nfet $finger_width $inverter top]] + 1.3}]
    set p [expr {$inverter_x + [width [generate $pfet $finger_width [expr {2 * $inverter}] bottom]] + 0.6}]
    expr {max($n, $p, 2.6 + $down_width + $resistor_span)}
}

# Decoupling array, filled column by column from the plates' edge. The squares are painted
# rather than generated, because the generator gives each square a bottom plate and a side
# contact of its own, which would cut the shared plates.
proc draw_array {x0 fingers} {
    global unit_side array_rows array_bottom pitch
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$x0 + ($k / $array_rows) * $pitch}]
        set y [expr {$array_bottom + ($k % $array_rows) * $pitch}]
        set x2 [expr {$x + $unit_side}]
        set y2 [expr {$y + $unit_side}]
        rect mimcap $x $y $x2 $y2
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        rect mimcap2 $x $y $x2 $y2
        rect mim2cc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

# m3 vdd sheet under the arrays up to the m5 sheet, through an m4 island right of the plates
proc vdd_tie {x0 x1} {
    global array_top
    set y1 [expr {$array_top + 0.3}]
    rect m4 $x0 1.0 $x1 $y1
    for {set x $x0} {$x + 1.6 <= $x1 + 1e-6} {set x [expr {$x + 2.4}]} {
        via_line via3 $x 1.3 [expr {$x + 1.6}] [expr {$y1 - 0.3}] 0.36 1.0
        via_line via4 $x 2.2 [expr {$x + 1.6}] [expr {$y1 - 0.3}] 1.18 2.0
    }
}

# vdd taps from a band's rail up to the m5 sheet, wherever no m3 column or m4 plate is in the way
proc vdd_taps {span} {
    global columns lanes cell_width
    lassign $span y0 y1
    set yc [expr {($y0 + $y1) / 2}]
    set last -100.0
    for {set x 3.5} {$x < $cell_width - 1.5} {set x [expr {$x + 0.5}]} {
        set clear [expr {$x - $last >= 8.0}]
        foreach {net cx a b} $columns {
            if {abs($cx - $x) < 1.5 && $a < $y1 && $y0 < $b} {set clear 0}
        }
        foreach {px0 px1 py1} $lanes {
            if {$x > $px0 - 1.5 && $x < $px1 + 1.5 && $y0 < $py1} {set clear 0}
        }
        if {!$clear} continue
        rect m3 [expr {$x - 0.8}] $y0 [expr {$x + 0.8}] $y1
        rect m4 [expr {$x - 0.8}] [expr {$yc - 0.8}] [expr {$x + 0.8}] [expr {$yc + 0.8}]
        via via2 [expr {$x - 0.5}] [expr {$y0 + 0.2}] [expr {$x + 0.5}] [expr {$y1 - 0.2}]
        via via3 [expr {$x - 0.5}] [expr {$y0 + 0.2}] [expr {$x + 0.5}] [expr {$y1 - 0.2}]
        via via4 [expr {$x - 0.59}] [expr {$yc - 0.59}] [expr {$x + 0.59}] [expr {$yc + 0.59}]
        set last $x
    }
}

# Every net of a block sits on the rows as follows:
#   row n: down (gate over vss), clamp (clamp_x over gate), clamp_on (clamp_x over vss),
#          inv_n (drive over vss)
#   row p: bias_on (clamp_top over bias_supply), up (vdd over gate), inv_p (vdd over drive)
# m2 tracks between the rows carry drive, clamp_gate and on, and m3 columns cross the rows.
# Gate columns run down to feed_y and the on column up to on_top. A tail, given its head, holds
# only clamp, clamp_on and up: its gate columns carry on the head's, and three more columns take
# drive, clamp_gate and clamp_x up to the head.
proc draw_block {x0 fingers inverter down feed_y on_top {head {}}} {
    global nfet pfet finger_width bias_width gap side vss_rail row_n row_p vdd_rail drive_track \
        clamp_track on_track line_a line_b line_c bias_bus enable_bus resistor_span
    set tail [expr {$head ne {}}]
    set xi [expr {$x0 + $side}]

    # devices
    if {$tail} {
        set c_left [dict get $head c_left]
    } else {
        set d [place [generate $nfet $finger_width $down top] [expr {$xi + 2.4}] $row_n]
        set c_left [expr {[dict get $d right] + $gap}]
    }
    set c [place [generate $nfet $finger_width $fingers top] $c_left $row_n]
    set o [place [generate $nfet $finger_width $fingers top] [expr {[dict get $c right] + $gap}] $row_n]
    set u [place [generate $pfet $finger_width $fingers bottom] $c_left $row_p]
    set devices [list $c $o $u]
    set last $o
    set pulls [list $u]
    if {!$tail} {
        set i [place [generate $nfet $finger_width $inverter top] [expr {[dict get $o right] + $gap}] $row_n]
        set b_device [generate $pfet $bias_width 1 bottom]
        set b [place $b_device [expr {[dict get $u left] - $gap - [width $b_device]}] $row_p]
        set v [place [generate $pfet $finger_width [expr {2 * $inverter}] bottom] [dict get $i left] $row_p]
        lappend devices $d $i $b $v
        set last $i
        lappend pulls $v
    }
    foreach device $devices {
        bars $device
    }
    lassign $vss_rail ry0 ry1
    lassign $vdd_rail vy0 vy1

    # row n nets on m2: clamp_x across clamp and clamp_on, vss down to the rail
    lassign [bar $c upper] y0 y1
    rect m2 [strip $c end] $y0 [strip $o 0] $y1
    lassign [bar $o lower] y0 y1
    rect m2 [expr {[strip $o 0] - 0.2}] $ry0 [expr {[strip $last end] + 0.2}] $y1
    if {!$tail} {
        lassign [bar $d lower] y0 y1
        rect m2 [expr {[strip $d 0] - 0.2}] $ry0 [expr {[strip $d end] + 0.2}] $y1
    }

    # row p: vdd up to the rail
    foreach device $pulls {
        lassign [bar $device upper] y0 y1
        rect m2 [expr {[strip $device 0] - 0.2}] $y0 [expr {[strip $device end] + 0.2}] $vy1
    }

    # m3 columns
    set up_gate_x [expr {[dict get $u right] - 0.4}]
    if {$tail} {
        set clamp_x [dict get $head clamp_x]
    } else {
        set enable_x [expr {$xi + 0.8}]
        set bias_x [strip $b 0]
        set top_x [strip $b 1]
        set resistor_x0 [expr {$top_x - 0.3}]
        set clamp_x [expr {$resistor_x0 + 1.6}]
        set park_x [expr {$resistor_x0 + $resistor_span - 1.0}]
        set drive_x [expr {[dict get $i left] + 0.5}]
        set on_x [expr {[dict get $i right] + 0.7}]
    }

    # gate: jumpers from up and clamp down to the feed, one from down, one from rpark
    lassign [bar $u lower] uy0 uy1
    lassign [bar $c lower] cy0 cy1
    if {$tail} {
        set feeds [dict get $head feeds]
        foreach x $feeds {
            column gate $x $feed_y [dict get $head feed_y]
            foreach device [list $c $u] y [list [centre [list $cy0 $cy1]] [centre [list $uy0 $uy1]]] {
                if {$x > [dict get $device left] + 0.3 && $x < [dict get $device right] - 0.3} {
                    via2_at $x $y
                }
            }
        }
    } else {
        set feeds {}
        for {set x [expr {[dict get $c left] + 1.2}]} {$x < [dict get $c right] - 1.4} {set x [expr {$x + 4.0}]} {
            if {abs($x - $clamp_x) < 1.0 || abs($x - $park_x) < 1.0} continue
            column gate $x $feed_y $uy1
            via2_at $x [centre [list $uy0 $uy1]]
            via2_at $x [centre [list $cy0 $cy1]]
            lappend feeds $x
        }
        set x [expr {([dict get $d left] + [dict get $d right]) / 2}]
        lassign [bar $d upper] y0 y1
        column gate $x $feed_y $y1
        via2_at $x [centre [list $y0 $y1]]
        lappend feeds $x
        column gate $park_x $feed_y [expr {$line_c + 0.2}]
        if {$park_x > [dict get $u left] + 0.3 && $park_x < [dict get $u right] - 0.3} {
            via2_at $park_x [centre [list $uy0 $uy1]]
        }
        lappend feeds $park_x
    }

    # drive: the track, clamp_on's gates and up's gates, fed by the inverter or by the head
    gate_bar $o
    gate_stub $o [expr {[dict get $o left] + 0.5}] $drive_track
    gate_bar $u
    set y [gate_via_y $u]
    m1_to_m3 [expr {$up_gate_x - 0.6}] $up_gate_x $y
    column drive $up_gate_x $y [centre $drive_track]
    via2_at $up_gate_x [centre $drive_track]
    if {$tail} {
        set x [dict get $head drive_link]
        track $drive_track [expr {$up_gate_x - 0.2}] [expr {max($x, [dict get $o left] + 0.5)}]
        column drive $x [centre $drive_track] [dict get $head drive_y]
        via2_at $x [centre $drive_track]
        via2_at $x [dict get $head drive_y]
    } else {
        lassign [bar $i upper] y0 y1
        lassign [bar $v lower] vy0_p vy1_p
        column drive $drive_x [centre [list $y0 $y1]] [centre [list $vy0_p $vy1_p]]
        via2_at $drive_x [centre [list $y0 $y1]]
        via2_at $drive_x [centre [list $vy0_p $vy1_p]]
        via2_at $drive_x [centre $drive_track]
        track $drive_track [expr {$up_gate_x - 0.2}] $drive_x
    }

    # clamp_gate: clamp's gates to the track, the track to the resistors or down to the tail
    gate_bar $c
    gate_stub $c [expr {[dict get $c left] + 0.4}] $clamp_track
    track $clamp_track [expr {[dict get $c left] + 0.4}] $clamp_x
    via2_at $clamp_x [centre $clamp_track]
    if {$tail} {
        column clamp_gate $clamp_x [centre $clamp_track] [dict get $head clamp_y]

        # clamp_x: clamp_on's upper bar up to the head's
        set x [dict get $head bridge_link]
        lassign [bar $o upper] y0 y1
        column clamp_x $x [centre [list $y0 $y1]] [dict get $head bridge_y]
        via2_at $x [centre [list $y0 $y1]]
        via2_at $x [dict get $head bridge_y]
        return [dict create x1 [expr {[dict get $o right] + 1.3 + $side}]]
    }
    column clamp_gate $clamp_x [centre $clamp_track] $line_c

    # on: inverter and bias_on gates to the track, the track up to on_top
    gate_bar $i {} [expr {$on_x + 0.3}]
    m1_to_m3 [expr {$on_x - 0.6}] $on_x [gate_via_y $i]
    column on $on_x [gate_via_y $i] $on_top
    via2_at $on_x [centre $on_track]
    gate_bar $v
    set x [expr {[dict get $v right] - 0.4}]
    gate_stub $v $x $on_track
    gate_bar $b
    gate_stub $b [lindex [dict get $b gates] 0] $on_track
    track $on_track [lindex [dict get $b gates] 0] [expr {max($on_x, $x)}]

    # en_b: down's gates up to the bus
    gate_bar $d [expr {$enable_x - 0.3}]
    m1_to_m3 [expr {$enable_x + 0.6}] $enable_x [gate_via_y $d]
    column en_b $enable_x [gate_via_y $d] [lindex $enable_bus 1]
    via2_at $enable_x [centre $enable_bus]

    # bias_on: bias_supply up to the bus, clamp_top up to rbias
    lassign [bar $b lower] y0 y1
    column bias_supply $bias_x [centre [list $y0 $y1]] [lindex $bias_bus 1]
    via2_at $bias_x [centre [list $y0 $y1]]
    via2_at $bias_x [centre $bias_bus]
    lassign [bar $b upper] y0 y1
    column clamp_top $top_x [centre [list $y0 $y1]] [expr {$line_a + 0.2}]
    via2_at $top_x [centre [list $y0 $y1]]

    # resistors: rpark (gate to clamp_gate), then rbias in two halves (clamp_gate to clamp_top)
    lay_resistor park $resistor_x0 $line_c
    lay_resistor bias $resistor_x0 $line_b
    set resistor_x1 [lay_resistor bias $resistor_x0 $line_a]
    rect m1 [expr {$resistor_x0 + 0.1}] [expr {$line_c - 0.3}] [expr {$resistor_x0 + 0.7}] [expr {$line_b + 0.3}]
    rect m1 [expr {$resistor_x1 - 0.7}] [expr {$line_b - 0.3}] [expr {$resistor_x1 - 0.1}] [expr {$line_a + 0.3}]
    m1_to_m3 [expr {$top_x + 0.7}] $top_x $line_a
    m1_to_m3 [expr {$clamp_x - 0.6}] $clamp_x $line_c
    m1_to_m3 [expr {$park_x + 0.6}] $park_x $line_c

    set inner [row_widths $fingers $inverter $down]
    dict create x1 [expr {$xi + $inner + $side}] on_x $on_x feeds $feeds feed_y $feed_y \
        c_left $c_left clamp_x $clamp_x clamp_y [centre $clamp_track] \
        drive_link [expr {[dict get $c right] + 0.8}] drive_y [centre $drive_track] \
        bridge_link [expr {[dict get $o left] + 2.0}] bridge_y [centre [bar $o upper]]
}
# shared enable: en_b from drv_on, and the park currents' supply
proc draw_enable {x0} {
    global nfet pfet enable_p_width enable_n_width finger_width gap row_n row_p vdd_rail \
        vss_rail drive_track clamp_track on_track bias_bus enable_bus on_bus
    set xi [expr {$x0 + 2.0}]
    set n [place [generate $nfet $enable_n_width 1 top] $xi $row_n]
    set p [place [generate $pfet $enable_p_width 1 bottom] $xi $row_p]
    set e [place [generate $pfet $finger_width 2 bottom] [expr {[dict get $p right] + $gap}] $row_p]
    foreach device [list $n $p $e] {
        bars $device
    }
    lassign $vss_rail ry0 ry1
    lassign $vdd_rail vy0 vy1
    lassign [bar $n lower] y0 y1
    rect m2 [expr {[strip $n 0] - 0.2}] $ry0 [expr {[strip $n end] + 0.2}] $y1
    foreach device [list $p $e] {
        lassign [bar $device upper] y0 y1
        rect m2 [expr {[strip $device 0] - 0.2}] $y0 [expr {[strip $device end] + 0.2}] $vy1
    }

    # en_b: inverter drains up to the bus, the bias switch's gates through the middle track
    set enable_x [expr {[dict get $n right] - 0.3}]
    lassign [bar $n upper] ny0 ny1
    lassign [bar $p lower] py0 py1
    column en_b $enable_x [centre [list $ny0 $ny1]] [lindex $enable_bus 1]
    foreach y [list [centre [list $ny0 $ny1]] [centre [list $py0 $py1]] [centre $clamp_track] [centre $enable_bus]] {
        via2_at $enable_x $y
    }
    gate_bar $e
    set g [lindex [dict get $e gates] 0]
    gate_stub $e $g $clamp_track
    track $clamp_track $enable_x $g

    # drv_on: both gates up to the bus
    set on_x [expr {$xi - 1.0}]
    gate_bar $n [expr {$on_x - 0.3}]
    m1_to_m3 [expr {$on_x + 0.6}] $on_x [gate_via_y $n]
    column drv_on $on_x [gate_via_y $n] [lindex $on_bus 1]
    via2_at $on_x [centre $on_track]
    via2_at $on_x [centre $on_bus]
    gate_bar $p [expr {$on_x - 0.3}]
    gate_stub $p [lindex [dict get $p gates] 0] $on_track
    track $on_track $on_x [lindex [dict get $p gates] 0]

    # bias_supply
    set bias_x [expr {[dict get $e right] - 0.3}]
    lassign [bar $e lower] y0 y1
    column bias_supply $bias_x [centre [list $y0 $y1]] [lindex $bias_bus 1]
    via2_at $bias_x [centre [list $y0 $y1]]
    via2_at $bias_x [centre $bias_bus]

    expr {[dict get $e right] + 1.5}
}

# Arrays left to right, and their plates' x ranges. drv's plate ends where its gate plane ends in
# pa_core (x = 13.54 um), which brings the later plates as near their segments as they can lie.
set x [expr {13.54 - $unit_side - $plate_margin}]
set plates {}
foreach block $blocks {
    lassign $block name fingers - - - - array_columns
    draw_array $x $fingers
    set array_width [expr {$array_columns * $pitch - $unit_gap}]
    dict set plates $name [list [expr {$x - $plate_margin}] [expr {$x + $array_width + $plate_margin}]]
    set x [expr {$x + $array_width + 2 * $plate_margin + $plate_gap}]
}
rect m3 0.3 1.0 [expr {$cell_width - 0.3}] [expr {$array_top + 0.3}]
vdd_tie [expr {[lindex [dict get $plates seg0] 1] + $plate_gap}] [expr {$cell_width - 0.3}]

# links between bands 2 and 3, right of band 3's blocks
set links {seg_on3 205.5 en_b 208.0 bias_supply 210.5}

# Band 3: the enable and the small drivers. A feed bar that runs under another block's gate
# columns lies below that block's bar, so that no column crosses a bar of another net.
band_rows $main_base
set feed_levels {drv 0 seg0 0 seg1 1 seg2 2}
set x [draw_enable 2.5]
set placed {}
foreach block $blocks {
    lassign $block name fingers inverter down gate_port on_port
    if {$name eq "seg3"} {
        set seg3 [list $fingers $inverter $down $gate_port $on_port]
        continue
    }
    set level [dict get $feed_levels $name]
    set span [list [expr {$main_base - 1.2 - $level * $level_pitch}] \
        [expr {$main_base - 0.2 - $level * $level_pitch}]]
    set drawn [draw_block $x $fingers $inverter $down [centre $span] $cell_top]
    dict set placed $name [dict merge $drawn [dict create span $span gate_port $gate_port on_port $on_port]]
    set x [dict get $drawn x1]
}
if {$x > [dict get $links seg_on3] - 1.0} {
    error "band 3 ends at $x, over the links"
}

# band 2: seg3's head, with the odd finger
lassign $seg3 fingers inverter down gate_port on_port
set seg3_x [lindex [dict get $plates seg3] 0]
band_rows $head_base
set head [draw_block $seg3_x [expr {($fingers + 1) / 2}] $inverter $down [centre $feed_bar] \
    [lindex $on_bus 1]]

# band 1: seg3's tail
band_rows $plate_top
draw_block $seg3_x [expr {$fingers / 2}] 0 0 [centre $feed_bar] {} $head
dict set placed seg3 [dict create feeds [dict get $head feeds] span $feed_bar \
    on_x [dict get $links seg_on3] gate_port $gate_port on_port $on_port]

# head's on over to its link, and the buses' links
set on_x [dict get $links seg_on3]
set y [centre [dict get $head_rows on_bus]]
track [dict get $head_rows on_bus] [dict get $head on_x] $on_x
via2_at [dict get $head on_x] $y
via2_at $on_x $y
column on $on_x $y $cell_height
foreach {net bus} {en_b enable_bus bias_supply bias_bus} {
    set x [dict get $links $net]
    set y0 [centre [dict get $head_rows $bus]]
    set y1 [centre [dict get $main_rows $bus]]
    column $net $x $y0 $y1
    via2_at $x $y0
    via2_at $x $y1
}

# feeds: a bar from the gate columns over the plate, via3 where they meet, and the plate up to it
set lanes {}
foreach name [dict keys $placed] {
    set block [dict get $placed $name]
    set feeds [dict get $block feeds]
    lassign [dict get $plates $name] px0 px1
    lassign [dict get $block span] y0 y1
    set x0 [expr {min([tcl::mathfunc::min {*}$feeds] - 0.4, $px0 + 0.3)}]
    set x1 [expr {max([tcl::mathfunc::max {*}$feeds] + 0.4, $px1 - 0.3)}]
    rect m3 $x0 $y0 $x1 $y1
    rect m4 $px0 0 $px1 [expr {$y1 + 0.2}]
    via_line via3 [expr {max($x0, $px0) + 0.4}] $y0 [expr {min($x1, $px1) - 0.4}] $y1 0.36 1.2
    lappend lanes $px0 $px1 [expr {$y1 + 0.2}]
}

# rails with their taps in every band: vss under row n, vdd over row p in the well
foreach rows [list $tail_rows $head_rows $main_rows] {
    lassign [dict get $rows vss_rail] y0 y1
    rect m1 0 $y0 $cell_width $y1
    rect m2 0 $y0 $cell_width $y1
    ptap 1.0 [expr {($y0 + $y1) / 2 - 0.085}] [expr {$cell_width - 1.0}] [expr {($y0 + $y1) / 2 + 0.085}]
    via_line via1 0.6 [expr {$y0 + 0.1}] [expr {$cell_width - 0.6}] [expr {$y0 + 0.46}] 0.26 1.0
    lassign [dict get $rows vdd_rail] y0 y1
    rect m1 2.4 $y0 $cell_width $y1
    rect m2 2.4 $y0 $cell_width $y1
    ntap 3.0 [expr {($y0 + $y1) / 2 - 0.085}] [expr {$cell_width - 1.0}] [expr {($y0 + $y1) / 2 + 0.085}]
    via_line via1 2.8 [expr {$y0 + 0.1}] [expr {$cell_width - 0.6}] [expr {$y0 + 0.46}] 0.26 1.0
    vdd_taps [dict get $rows vdd_rail]
    lassign [dict get $rows nwell_span] y0 y1
    rect nwell 0.2 $y0 [expr {$cell_width - 0.2}] $y1
}

# buses of bands 2 and 3, and drv_on from the enable to drv
foreach rows [list $head_rows $main_rows] {
    foreach bus {bias_bus enable_bus} {
        lassign [dict get $rows $bus] y0 y1
        rect m2 2.4 $y0 [expr {$cell_width - 0.4}] $y1
    }
}
lassign [dict get $main_rows on_bus] y0 y1
rect m2 3.0 $y0 [expr {[dict get $placed drv on_x] + 0.5}] $y1
via2_at [dict get $placed drv on_x] [centre [list $y0 $y1]]

# vss along the left edge, from the plates' edge to band 3, and the m5 vdd sheet
rect m2 0 0 2.0 [lindex [dict get $main_rows vss_rail] 1]
rect m5 0 1.6 $cell_width [expr {$cell_height - 0.5}]

# flipped into one flat cell
load flipped
getcell devices v child 0 0 parent 0 [um $cell_height]
flatten pa_gate_drivers
load pa_gate_drivers

# ports: gates on the plates at the top edge, the logic inputs at the bottom edge
foreach name [dict keys $placed] {
    set block [dict get $placed $name]
    lassign [dict get $plates $name] x0 x1
    tag [dict get $block gate_port] m4 $x0 [expr {$cell_height - 0.5}] $x1 $cell_height
    set x [dict get $block on_x]
    tag [dict get $block on_port] m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
}
tag vss m2 0 [expr {$cell_height - 0.5}] 2.0 $cell_height
tag vdd m5 0 [expr {$cell_height - $array_top}] 1.0 [expr {$cell_height - $array_bottom}]

file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
