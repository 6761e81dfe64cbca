# pa_core drawn from the kit's device generators, written to build/layout/pa_core.gds

# finger counts and widths (um)
set switch_fingers 70
set switch_finger_width 10
set cascode_fingers 40
set cascode_finger_width 25
set driver_fingers 6
set driver_finger_width 12.5
set driver_cascode_fingers 2
set driver_cascode_finger_width 25

set thin_length 0.15
set thick_length 0.5
set gds_file build/layout/pa_core.gds

# helpers, in um
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# the kit's contact procs: mcon, via1, subconn (psd tap), mvsubconn (mvpsd tap)
proc cut {kind x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    sky130::${kind}_draw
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

# Generate a device cell and read back its strip contacts and gate contacts, in the cell's own um.
proc generate {model contact args} {
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    load $cell
    select top cell
    box values {*}[select bbox]
    select area $contact
    lassign [select bbox] x0 y0 x1 y1
    select area pc
    lassign [select bbox] px0 py0 px1 py1
    select clear
    load pa_core
    set nf [dict get $args nf]
    set x0 [magic::i2u $x0]
    set x1 [magic::i2u $x1]
    dict create cell $cell nf $nf pitch [expr {($x1 - $x0 - 0.17) / $nf}] \
        first [expr {$x0 + 0.085}] width [expr {$x1 - $x0 + 0.12}] \
        bottom [magic::i2u $y0] top [magic::i2u $y1] \
        pad_bottom [expr {[magic::i2u $py0] + 0.085}] pad_top [expr {[magic::i2u $py1] - 0.085}] \
        half_pad [expr {max(0.17, [dict get $args l] - 0.16) / 2 + 0.06}]
}

# Place a generated device with its diffusion's left edge at x and its strip contacts starting at
# y. Returns strip and gate centres, contact span and pad rows in the top cell's um.
proc place {name device x y} {
    set ox [expr {$x + 0.145 - [dict get $device first]}]
    set oy [expr {$y - [dict get $device bottom]}]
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
    dict create strips $strips gates $gates half_pad [dict get $device half_pad] \
        left $x right [expr {$x + [dict get $device width]}] \
        bottom $y top [expr {$oy + [dict get $device top]}] \
        pad_bottom [expr {$oy + [dict get $device pad_bottom]}] \
        pad_top [expr {$oy + [dict get $device pad_top]}]
}

proc strip {placed k} {
    lindex [dict get $placed strips] $k
}

proc gate {placed k} {
    lindex [dict get $placed gates] $k
}

# via1 column from y0 to y1 on a vertical m1 line at x
# The m1 gets its wider via enclosure at the column's ends rather than at its sides, which keeps
# neighbouring columns 0.22 um apart on the 0.48 um strip pitch.
proc via_column {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc strip_via {placed k y0 y1} {
    via_column [strip $placed $k] $y0 $y1
}

# m1 bar over the pads of the listed gates on one side, stretched to x0 or x1 where given
proc gate_bar {placed side gates {x0 ""} {x1 ""}} {
    set half [dict get $placed half_pad]
    if {$x0 eq ""} {set x0 [expr {[gate $placed [lindex $gates 0]] - $half}]}
    if {$x1 eq ""} {set x1 [expr {[gate $placed [lindex $gates end]] + $half}]}
    if {$side eq "top"} {
        set y [dict get $placed pad_top]
        rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.615}]
    } else {
        set y [dict get $placed pad_bottom]
        rect m1 $x0 [expr {$y - 0.615}] $x1 [expr {$y + 0.115}]
    }
}

proc side {k} {
    expr {$k % 2 ? "top" : "bottom"}
}

# m1 from the pad of gate k to the end of the strip beside it
proc pad_to_strip {placed k strip_k} {
    set g [gate $placed $k]
    set s [strip $placed $strip_k]
    set direction [expr {$s > $g ? 1 : -1}]
    set x0 [expr {min($g + 0.02 * $direction, $s + 0.115 * $direction)}]
    set x1 [expr {max($g + 0.02 * $direction, $s + 0.115 * $direction)}]
    if {[side $k] eq "top"} {
        rect m1 $x0 [expr {[dict get $placed top] - 0.1}] $x1 [expr {[dict get $placed pad_top] + 0.115}]
    } else {
        rect m1 $x0 [expr {[dict get $placed pad_bottom] - 0.115}] $x1 [expr {[dict get $placed bottom] + 0.1}]
    }
}

# li extensions of the listed source strips below the fingers, joined by an li bar with mcon and
# via1 up to m2
proc source_bar {placed sources} {
    set y [dict get $placed bottom]
    set x0 [expr {[strip $placed [lindex $sources 0]] - 0.085}]
    set x1 [expr {[strip $placed [lindex $sources end]] + 0.085}]
    foreach k $sources {
        set x [strip $placed $k]
        rect li [expr {$x - 0.085}] [expr {$y - 0.5}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    }
    rect li $x0 [expr {$y - 0.86}] $x1 [expr {$y - 0.3}]
    cut mcon [expr {$x0 + 0.1}] [expr {$y - 0.78}] [expr {$x1 - 0.1}] [expr {$y - 0.38}]
    cut via1 [expr {$x0 + 0.15}] [expr {$y - 0.78}] [expr {$x1 - 0.15}] [expr {$y - 0.38}]
    list $x0 [expr {$y - 0.83}] $x1 [expr {$y - 0.33}]
}

# substrate tap column with mcon: LV (subconn) or thick-oxide (mvsubconn)
proc tap_column {kind x y0 y1} {
    cut $kind [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    cut mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

units internal
snap internal
load pa_core

# devices
# No guard rings: the tap columns and rows below serve every device.
# The switch is split around the replica. Island a holds half the switch, a dummy and the replica
# in one diffusion, so the replica sees the switch's surroundings. The diffusion breaks after the
# replica drain, so the second dummy (island b's first finger) sits wholly on vss and LVS drops
# both dummies.
set left_fingers [expr {$switch_fingers / 2}]
set right_fingers [expr {$switch_fingers - $left_fingers}]
set thin {w %s l %s nf %d guard 0 viasrc 100 viadrn 100 viagate 100}
set island_a [generate sky130_fd_pr__nfet_01v8 ndiffc \
    {*}[format $thin $switch_finger_width $thin_length [expr {$left_fingers + 2}]]]
set island_b [generate sky130_fd_pr__nfet_01v8 ndiffc \
    {*}[format $thin $switch_finger_width $thin_length [expr {$right_fingers + 1}]]]
set driver [generate sky130_fd_pr__nfet_01v8 ndiffc \
    {*}[format $thin $driver_finger_width $thin_length $driver_fingers]]

# The generator puts its drain on the even strips, and our drains are the odd (inner) ones. The
# sources get no metal over the fingers, to keep drain to source coupling down.
set thick {w %s l %s nf %d guard 0 viasrc 100 viadrn 0 viagate 100 botc 0}
set cascode [generate sky130_fd_pr__nfet_g5v0d10v5 mvndiffc \
    {*}[format $thick $cascode_finger_width $thick_length $cascode_fingers]]
set driver_cascode [generate sky130_fd_pr__nfet_g5v0d10v5 mvndiffc \
    {*}[format $thick $driver_cascode_finger_width $thick_length $driver_cascode_fingers]]

# floorplan: top of the thin row's contacts, bottom of the thick row's (um)
set thin_top 9.94
set thick_bottom 14.0
set device_gap 0.6
set island_gap 0.3

set dcas [place driver_cascode $driver_cascode 1.6 $thick_bottom]
set cas_a [place cascode_a $cascode [expr {[dict get $dcas right] + $device_gap}] $thick_bottom]
set cas_b [place cascode_b $cascode [expr {[dict get $cas_a right] + $device_gap}] $thick_bottom]

set switch_width [expr {[dict get $island_a width] + $island_gap + [dict get $island_b width]}]
set switch_x [expr {([dict get $cas_a left] + [dict get $cas_b right] - $switch_width) / 2}]
set switch_y [expr {$thin_top - [dict get $island_a top] + [dict get $island_a bottom]}]
set sw_a [place switch_a $island_a $switch_x $switch_y]
set sw_b [place switch_b $island_b [expr {[dict get $sw_a right] + $island_gap}] $switch_y]
set driver_x [expr {([dict get $dcas left] + [dict get $dcas right] - [dict get $driver width]) / 2}]
set driver_y [expr {$thin_top - [dict get $driver top] + [dict get $driver bottom]}]
set drv [place driver $driver $driver_x $driver_y]

# vertical bands: vss vias low on the thin devices, drain vias high
set switch_y0 [dict get $sw_a bottom]
set band_split [expr {($switch_y0 + $thin_top) / 2}]
set vss_y0 [expr {$switch_y0 + 0.4}]
set vss_y1 [expr {$band_split - 0.4}]
set high_y0 [expr {$band_split + 0.4}]
set high_y1 [expr {$thin_top - 0.4}]

# switch strips
# Island a's strip left_fingers and the two after it are vss, vss and bias. Switch strips
# alternate from there, so island a's outer strip may be a drain.
set a_last [expr {$left_fingers + 2}]
set switch_vss {}
set switch_drains {}
foreach k [range 0 $left_fingers] {
    if {($left_fingers - $k) % 2} {lappend switch_drains [list $sw_a $k]} {lappend switch_vss [list $sw_a $k]}
}
lappend switch_vss [list $sw_a [expr {$left_fingers + 1}]] [list $sw_b 0]
foreach k [range 1 [expr {$right_fingers + 1}]] {
    if {($k - 1) % 2} {lappend switch_drains [list $sw_b $k]} {lappend switch_vss [list $sw_b $k]}
}
foreach item $switch_vss {
    strip_via [lindex $item 0] [lindex $item 1] $vss_y0 $vss_y1
}
foreach item $switch_drains {
    strip_via [lindex $item 0] [lindex $item 1] $high_y0 $high_y1
}

# switch gates, joined top to bottom beside each island and across the middle in m2
set a_switch_gates [range 0 [expr {$left_fingers - 1}]]
set b_switch_gates [range 1 $right_fingers]
set a_strap [expr {[dict get $sw_a left] - 0.85}]
set b_strap [expr {[dict get $sw_b right] + 0.85}]
gate_bar $sw_a top [odd $a_switch_gates] $a_strap
gate_bar $sw_a bottom [even $a_switch_gates] $a_strap
gate_bar $sw_b top [odd $b_switch_gates] "" $b_strap
gate_bar $sw_b bottom [even $b_switch_gates] "" $b_strap
rect m1 $a_strap [expr {[dict get $sw_a pad_bottom] - 0.615}] [expr {$a_strap + 0.6}] [expr {[dict get $sw_a pad_top] + 0.615}]
rect m1 [expr {$b_strap - 0.6}] [expr {[dict get $sw_b pad_bottom] - 0.615}] $b_strap [expr {[dict get $sw_b pad_top] + 0.615}]

set bridge_y [expr {[dict get $sw_a pad_bottom] - 0.5}]
set bridge_x0 [expr {[gate $sw_a [lindex [even $a_switch_gates] end]] - 0.35}]
set bridge_x1 [expr {[gate $sw_b [lindex [even $b_switch_gates] 0]] + 0.35}]
cut via1 $bridge_x0 [expr {$bridge_y - 0.05}] [expr {$bridge_x0 + 0.3}] [expr {$bridge_y + 0.3}]
cut via1 [expr {$bridge_x1 - 0.3}] [expr {$bridge_y - 0.05}] $bridge_x1 [expr {$bridge_y + 0.3}]
rect m2 $bridge_x0 [expr {$bridge_y - 0.1}] $bridge_x1 [expr {$bridge_y + 0.35}]
tag sw_gate m2 $bridge_x0 [expr {$bridge_y - 0.1}] $bridge_x1 [expr {$bridge_y + 0.35}]

# dummies and replica
# Dummy gates tie to the vss strip beside them. The replica is diode-connected, and bias leaves
# downward on its drain strip.
pad_to_strip $sw_a $left_fingers [expr {$left_fingers + 1}]
pad_to_strip $sw_b 0 1
pad_to_strip $sw_a [expr {$left_fingers + 1}] $a_last
set bias_x [strip $sw_a $a_last]
set cell_bottom [expr {[dict get $drv pad_bottom] - 1.5}]
rect m1 [expr {$bias_x - 0.115}] $cell_bottom [expr {$bias_x + 0.115}] [expr {$switch_y0 + 0.3}]
tag bias m1 [expr {$bias_x - 0.115}] $cell_bottom [expr {$bias_x + 0.115}] [expr {$cell_bottom + 0.5}]

# driver
set driver_gates [range 0 [expr {$driver_fingers - 1}]]
set driver_strips [range 0 $driver_fingers]
set drv_strap [expr {[dict get $drv left] - 0.85}]
foreach k [even $driver_strips] {
    strip_via $drv $k [expr {[dict get $drv bottom] + 0.24}] $vss_y1
}
foreach k [odd $driver_strips] {
    strip_via $drv $k $high_y0 $high_y1
}
gate_bar $drv top [odd $driver_gates] $drv_strap
gate_bar $drv bottom [even $driver_gates] $drv_strap
rect m1 $drv_strap [expr {[dict get $drv pad_bottom] - 0.615}] [expr {$drv_strap + 0.6}] [expr {[dict get $drv pad_top] + 0.615}]
tag drv_gate m1 $drv_strap [expr {[dict get $drv pad_bottom] - 0.615}] [expr {$drv_strap + 0.6}] [dict get $drv pad_bottom]

# cascodes
# Sources (even strips) join in li below the fingers and drains (odd strips) in m2 across their top.
# The drain strap's capacitance is part of the class E shunt capacitor, so it stays short and wide
# and covers only the top of the fingers.
set cascode_strips [range 0 $cascode_fingers]
set cascode_drains [odd $cascode_strips]
set cascode_sources [list [source_bar $cas_a [even $cascode_strips]] [source_bar $cas_b [even $cascode_strips]]]
set drain_y0 [expr {[dict get $cas_a top] - 3.5}]
set drain_y1 [expr {[dict get $cas_a top] - 0.24}]
foreach device [list $cas_a $cas_b] {
    foreach k $cascode_drains {
        strip_via $device $k $drain_y0 $drain_y1
    }
}
set drain_x0 [expr {[strip $cas_a [lindex $cascode_drains 0]] - 0.3}]
set drain_x1 [expr {[strip $cas_b [lindex $cascode_drains end]] + 0.3}]
set strap_top [expr {[dict get $cas_a pad_top] + 2.5}]
rect m2 $drain_x0 [expr {$drain_y0 - 0.05}] $drain_x1 $strap_top
tag drain m2 $drain_x0 [expr {$strap_top - 1.0}] $drain_x1 $strap_top

lassign [lindex $cascode_sources 1] x0 y0 x1 y1
rect m1 [expr {$x1 - 0.2}] $y0 [expr {$x1 + 0.25}] $y1
tag sw_x m1 $x1 $y0 [expr {$x1 + 0.25}] $y1

# driver cascode, drawn like the output cascode
set dcas_strips [range 0 $driver_cascode_fingers]
set dcas_drains [odd $dcas_strips]
set dcas_source [source_bar $dcas [even $dcas_strips]]
foreach k $dcas_drains {
    strip_via $dcas $k $drain_y0 $drain_y1
}
set drv_drain_x0 [expr {[strip $dcas [lindex $dcas_drains 0]] - 0.4}]
set drv_drain_x1 [expr {[strip $dcas [lindex $dcas_drains end]] + 0.4}]
rect m2 $drv_drain_x0 [expr {$drain_y0 - 0.05}] $drv_drain_x1 $strap_top
tag drv_drain m2 $drv_drain_x0 [expr {$strap_top - 1.0}] $drv_drain_x1 $strap_top

# cascode gates
# One m1 bar runs over the pads of all three cascodes, so the driver cascode's fingers must keep
# the output cascode's width and pad row.
set vcasc_x0 [expr {[gate $dcas 0] - [dict get $dcas half_pad]}]
set vcasc_x1 [expr {[gate $cas_b end] + [dict get $cas_b half_pad]}]
set vcasc_y [dict get $cas_a pad_top]
gate_bar $cas_a top {0} $vcasc_x0 $vcasc_x1
tag vcasc m1 $vcasc_x0 [expr {$vcasc_y - 0.115}] [expr {$vcasc_x0 + 1.0}] [expr {$vcasc_y + 0.615}]

# drv_x: driver drains to driver cascode sources
set drv_x_x0 [expr {min([strip $drv 1], [lindex $dcas_source 0]) - 0.25}]
set drv_x_x1 [expr {max([strip $drv [lindex [odd $driver_strips] end]], [lindex $dcas_source 2]) + 0.25}]
rect m2 $drv_x_x0 [expr {$high_y0 - 0.05}] $drv_x_x1 [lindex $dcas_source 3]
tag drv_x m2 $drv_x_x0 [expr {$high_y0 - 0.05}] $drv_x_x1 [expr {$high_y0 + 1.0}]

# sw_x strap: switch drains to cascode sources
# tests/faults/fault_layout.patch deletes this block, so remake the patch when it changes.
rect m2 [expr {[dict get $sw_a left] - 0.1}] [expr {$high_y0 - 0.05}] [expr {[dict get $sw_b right] + 0.1}] [expr {$thick_bottom - 2.0}]
rect m2 [lindex $cascode_sources 0 0] [expr {$thick_bottom - 2.5}] [lindex $cascode_sources 1 2] [lindex $cascode_sources 0 3]

# substrate taps and vss
# Outer columns carry LV taps beside the thin devices and thick-oxide taps beside the cascodes. The
# thick-oxide ones run on into the row above the gate bar, so their HVI stays one piece.
set left_tap [expr {$drv_strap - 0.8}]
# The right column stays 1.4 um out so that its HVI clears the cascode's by the 0.7 um spacing.
# Nearer, the two are bridged across the cell boundary and Magic writes a disputed HVI.
set right_tap [expr {[dict get $cas_b right] + 1.4}]
set tap_row [expr {[dict get $cas_a pad_top] + 1.1}]
set middle_row [expr {($thin_top + $thick_bottom) / 2 - 0.3}]
foreach x [list $left_tap $right_tap] {
    tap_column subconn $x [expr {[dict get $drv bottom] + 0.2}] $thin_top
    tap_column mvsubconn $x $thick_bottom $tap_row
    rect m1 [expr {$x - 0.115}] [dict get $drv bottom] [expr {$x + 0.115}] $tap_row
    via_column $x $vss_y0 $vss_y1
}

# thick-oxide tap row above the gate bar
set tap_row_x0 [expr {$left_tap - 0.085}]
set tap_row_x1 [expr {$right_tap + 0.085}]
cut mvsubconn $tap_row_x0 $tap_row $tap_row_x1 [expr {$tap_row + 0.26}]
cut mcon $tap_row_x0 $tap_row $tap_row_x1 [expr {$tap_row + 0.26}]

# LV tap row between the thin and thick rows, which keeps the cascode fingers within the 15 um
# latch-up distance of a tap
cut subconn $left_tap $middle_row $right_tap [expr {$middle_row + 0.17}]
cut mcon $left_tap $middle_row $right_tap [expr {$middle_row + 0.17}]

# inner LV columns and the vss band
foreach x [list [expr {[dict get $drv right] + 0.6}] [expr {$a_strap - 0.8}] [expr {$b_strap + 0.8}]] {
    tap_column subconn $x $switch_y0 $thin_top
    via_column $x $vss_y0 $vss_y1
}
rect m2 [expr {$left_tap - 0.2}] [expr {$vss_y0 - 0.05}] [expr {$right_tap + 0.2}] [expr {$vss_y1 + 0.05}]
rect m2 [expr {$left_tap - 0.2}] [expr {[dict get $drv bottom] + 0.19}] [expr {[dict get $drv right] + 0.8}] [expr {$vss_y1 + 0.05}]
tag vss m2 [expr {$left_tap - 0.2}] [expr {$vss_y0 - 0.05}] [expr {$left_tap + 0.8}] [expr {$vss_y1 + 0.05}]

file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
