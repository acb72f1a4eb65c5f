# DRUHM transconductor core in Magic, run from the project root into build/layout

# ---- placement tables --------------------------------------------------------

# Units left to right in the top row pair. Every unit has a second piece at
# the point-mirrored place in the bottom pair, so each path and each half has
# its centroid at the array's centre.
set unit_order {A B C B A C B A B C B A C B A C B}

# Base cell of every slice, w l. A copy is a finger of its own at this
# width, because the kit's corner shift follows each device's own w.
set slice_nfet {0.42 1.5}
set slice_pfet {0.42 0.92}
set slice_switch {0.42 0.15}

# trim bank copies, bit 0 first
set trim_copies {1 2 4 8 16 32}

# fixed bank slices: copies sel selb
set fixed_slices {{45 vdd vss} {44 vss vdd}}

# most rows of fingers in a slice device
set copy_rows 4

# A trim copy is a row of a tile: its nfet, two switches and pfet side by
# side in the inner nfet row, the pfet in a well island of its own. Drains
# face each other in pairs and a metal2 bar joins them along each row, so
# every copy carries the same internal-node wiring whatever its bit. The
# first switch's drain strap joins the rows, and tiles of one slice are
# chained on their outer row only.
set tile_rows 4
set island_margin 0.2
set bar_width 0.14

# code inverter: wn ln wp lp
set code_inverter {0.42 0.15 0.84 0.15}

# unit piece, half of one side: w l
set piece_n {8 0.5}
set piece_p {16 0.5}

# ---- rows and tracks ---------------------------------------------------------

# Rows 1 and 2 form the top inverter pair and rows 3 and 4 the bottom pair,
# mirrored about y = 0. Each row turns its sources and drains to one channel
# of tracks and its gates to another.
# Rows 5 and 6 are the trim pfets in the islands of rows 2 and 3.
array set row_type   {1 pfet 2 nfet 3 nfet 4 pfet 5 pfet 6 pfet}
array set row_sd     {1 ch1 2 ch1 3 ch3 4 ch3 5 ch1 6 ch3}
array set row_gate   {1 ch0 2 ch2 3 ch2 4 ch4 5 ch2 6 ch2}
array set row_sdside {1 below 2 above 3 below 4 above 5 above 6 below}
array set row_band   {1 pfet 2 nfet 3 nfet 4 pfet 5 nfet 6 nfet}
set finger_max {nfet 4 pfet 8}

# Tracks from the centre outwards, ch3 and ch4 mirroring ch1 and ch0. A name
# with a capital is a local slot, cut at every slice. Rails shield every
# drain and pfet gate track, and the two drain tracks of each path add up to
# the same distance from the nfets.
set channel_tracks {
    ch2 {gnn P2 vdd vss S2 S1 P1 gnp}
    ch1 {vss LB vss inap vdd incp vss inbn vdd inbn+ vss inbp+ vdd inbp vss incn vdd inan vss LT vdd}
    ch0 {L vdd gpap vdd gpcp vdd gpbn+ vdd gpbn vdd gpbp+ vdd gpbp vdd gpcn vdd gpan vdd}
}
set track_pitch 0.8
set signal_width 0.4
set rail_width 0.56

# Path B feeds 7 units from full-length tracks that serve 5 on paths A and C.
# Its extra tracks, marked +, are centred and cover this share of the length,
# set for the closest gain per unit at 3 fLO. Every unit then sees the same
# wiring capacitance within 2.5%.
array set extra_share {inbp 0.64 inbn 0.64 gpbp 0.78 gpbn 0.78}

# metal3 spines at both ends, outermost first
set spine_nets {
    vdd gpap vss gpan vdd gpbp vss gpbn vdd gpcp vss gpcn
    vdd inap vss inan vdd inbp vss inbn vdd incp vss incn vdd
}
set spine_pitch 1.0

set unit_pitch 2.4
set column_gap 0.5
set cell_dir build/layout/cells

# ---- drawing helpers ---------------------------------------------------------

proc iu {x} {return [expr {round($x * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred_box {x y w h} {
    box values [iu [expr {$x - $w / 2.0}]] [iu [expr {$y - $h / 2.0}]] \
        [iu [expr {$x + $w / 2.0}]] [iu [expr {$y + $h / 2.0}]]
}

proc via1 {x y} {centred_box $x $y 0.26 0.26; sky130::via1_draw}
proc via2 {x y} {centred_box $x $y 0.28 0.28; sky130::via2_draw}

# track of a net, the nearest rail one to y_from
proc track_y {channel net local {y_from 0}} {
    global tracks
    if {$y_from eq ""} {set y_from 0}
    set best ""
    foreach track [dict get $tracks $channel] {
        lassign $track name y
        if {$name ne $net} {continue}
        if {$best eq "" || abs($y - $y_from) < abs($best - $y_from)} {set best $y}
    }
    if {$best eq "" && [dict exists $local $channel $net]} {
        return [track_y $channel [dict get $local $channel $net] {}]
    }
    if {$best eq ""} {error "no track for $net in $channel"}
    return $best
}

# ---- kit devices -------------------------------------------------------------

# The generator returns no geometry, so each new cell is saved once and its
# contacts are read back. Slice devices keep their gate contacts on local
# interconnect, so that the metal1 source and drain straps can cross them.
array set device_cells {}
proc device_cell {type w l nf m gatedir style} {
    global device_cells cell_dir
    set key "$type $w $l $nf $m $gatedir $style"
    if {[info exists device_cells($key)]} {return $device_cells($key)}
    set topc [expr {$gatedir eq "up"}]
    set viagate [expr {$style eq "unit" ? 100 : 0}]
    set params [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [list w $w l $l nf $nf m $m guard 0 topc $topc botc [expr {1 - $topc}] viagate $viagate]]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 {*}$params]
    load $name
    select top cell
    set bbox [box values]
    save $cell_dir/$name
    load druhm_gm_core

    set file [open $cell_dir/$name.mag]
    set section ""
    set stripes {}
    set pads {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {continue}
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {continue}
        set x1 [expr {$x1 / 200.0}]
        set y1 [expr {$y1 / 200.0}]
        set x2 [expr {$x2 / 200.0}]
        set y2 [expr {$y2 / 200.0}]
        if {$section eq "viali" && $y2 - $y1 > $x2 - $x1 + 0.01} {
            lappend stripes [list [expr {($x1 + $x2) / 2}] $y1 $y2]
        }
        if {$section eq "polycont"} {
            lappend pads [list $x1 $x2 [expr {($y1 + $y2) / 2}]]
        }
    }
    close $file

    # stripes over all rows of fingers
    array set column {}
    foreach stripe $stripes {
        lassign $stripe sx y1 y2
        set sx [format %.3f $sx]
        if {[info exists column($sx)]} {
            lassign $column($sx) a b
            set column($sx) [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
        } else {
            set column($sx) [list $y1 $y2]
        }
    }
    set columns {}
    foreach sx [lsort -real [array names column]] {lappend columns [list $sx {*}$column($sx)]}
    set diff_low [expr {[lindex $columns 0 1] - 0.06}]
    set diff_high [expr {[lindex $columns 0 2] + 0.06}]
    set pad_low $diff_low
    set pad_high $diff_high
    foreach pad $pads {
        set pad_low [expr {min($pad_low, [lindex $pad 2] - 0.165)}]
        set pad_high [expr {max($pad_high, [lindex $pad 2] + 0.165)}]
    }
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set centres {}
    foreach stripe $stripes {
        lassign $stripe sx y1 y2
        if {abs($sx - [lindex $columns 0 0]) < 0.001} {lappend centres [expr {($y1 + $y2) / 2}]}
    }
    set device_cells($key) [dict create name $name stripes $columns \
        centres [lsort -real $centres] low [expr {[lindex $bbox 1] / 200.0}] \
        high [expr {[lindex $bbox 3] / 200.0}] \
        pads [lsort -real -index 0 $pads] width $width \
        diff_low $diff_low diff_high $diff_high pad_low $pad_low pad_high $pad_high]
    return $device_cells($key)
}

proc fingers {type w} {
    global finger_max
    set nf 1
    while {$w / $nf > [dict get $finger_max $type] + 1e-9} {set nf [expr {$nf * 2}]}
    return $nf
}

# cell of a device {row w l nf m gate drain source}, nf = 0 splitting a total w
proc spec_cell {device style} {
    global row_type
    lassign $device row w l nf m
    set type $row_type($row)
    if {$nf == 0} {
        set nf [fingers $type $w]
        set w [expr {$w / $nf}]
    }
    return [device_cell $type $w $l $nf $m [gate_dir $row] $style]
}

# fingers and rows of a slice device
proc copy_shape {copies} {
    global copy_rows
    for {set m $copy_rows} {$m > 1} {incr m -1} {
        if {$copies % $m == 0} {break}
    }
    return [list [expr {$copies / $m}] $m]
}

proc gate_dir {row} {
    global row_sdside
    return [expr {$row_sdside($row) eq "below" ? "up" : "down"}]
}

# ---- placing and wiring ------------------------------------------------------

set stubs {}
set track_points {}
array set track_vias {}

# Metal1 from a device terminal to its track. A stub that lands beside a via
# of its track shares that via through a metal1 bar drawn further down.
proc stub {channel x y_from net local} {
    global stubs track_points track_vias
    set y [track_y $channel $net $local $y_from]
    rect metal1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $y
    set key [list $channel [format %.3f $y]]
    set shared 0
    if {[info exists track_vias($key)]} {
        foreach other $track_vias($key) {
            if {abs($other - $x) < 0.45} {set shared 1}
        }
    }
    if {!$shared} {
        via1 $x $y
        lappend track_vias($key) $x
    }
    lappend stubs [list $channel $x [expr {min($y, $y_from)}] [expr {max($y, $y_from)}] $net]
    lappend track_points [list $channel [format %.3f $y] $net $x]
}

# Place and wire one device, sources on even stripes unless flipped. A trim
# copy's drains are left to the tile's bars. A unit's gate leaves
# from its first finger, in row 3 from its last, so that the gate stubs of
# rows 2 and 3 never meet. A slice's gates leave from a strap at its right.
proc place {x device style local {tile ""}} {
    global row_type row_sd row_gate row_sdside row_edge row_tap placed
    global bar_x bar_y islands
    lassign $device row w l nf m gate drain source flip strap
    set type $row_type($row)
    set cell [spec_cell $device $style]
    lappend placed([list $type $drain]) [list $x $row_edge($row) [llength [dict get $cell stripes]] $m]
    if {$row_sdside($row) eq "below"} {
        set y0 [expr {$row_edge($row) - [dict get $cell diff_low]}]
    } else {
        set y0 [expr {$row_edge($row) - [dict get $cell diff_high]}]
    }
    box values [iu $x] [iu $y0] [iu $x] [iu $y0]
    getcell [dict get $cell name] child 0 0 parent [iu $x] [iu $y0]

    if {$row in {5 6}} {
        lappend islands [list $row [expr {$x - [dict get $cell width] / 2 - 0.1}] \
            [expr {$x + [dict get $cell width] / 2 + 0.1}] \
            [expr {$y0 + [dict get $cell low]}] [expr {$y0 + [dict get $cell high]}]]
    }
    if {$tile ne "" && $type eq "nfet"} {
        set bar_y([list $tile $drain]) {}
        foreach centre [dict get $cell centres] {
            lappend bar_y([list $tile $drain]) [expr {$y0 + $centre}]
        }
    }

    set tap_net [expr {$type eq "pfet" ? "vdd" : "vss"}]
    set index 0
    set stripes [dict get $cell stripes]
    foreach stripe $stripes {
        lassign $stripe sx sy1 sy2
        set net [expr {($index + ($flip eq "flip")) % 2 ? $drain : $source}]
        set sx [expr {$x + $sx}]
        if {$tile ne "" && $net eq $drain} {
            if {$strap ne ""} {
                rect metal1 [expr {$sx - 0.115}] [expr {$y0 + $sy1}] [expr {$sx + 0.115}] [expr {$y0 + $sy2}]
            }
            lappend bar_x([list $tile $drain]) $sx
            incr index
            continue
        }
        if {$row_sdside($row) eq "below"} {
            set from [expr {$y0 + $sy2}]
        } else {
            set from [expr {$y0 + $sy1}]
        }
        stub $row_sd($row) $sx $from $net $local
        if {$net eq $tap_net} {centred_box $sx $row_tap($row) 0.17 0.17; paint mcon}
        incr index
    }

    set pads [dict get $cell pads]
    if {$style eq "unit"} {
        lassign [lindex $pads 0] x1 x2 pad_y
        set last_x2 [lindex $pads end 1]
        set pad_y [expr {$y0 + $pad_y}]
        if {[llength $pads] > 1} {
            rect metal1 [expr {$x + $x1 - 0.06}] [expr {$pad_y - 0.115}] \
                [expr {$x + $last_x2 + 0.06}] [expr {$pad_y + 0.115}]
        }
        if {$row == 3} {
            set gate_x [expr {$x + ([lindex $pads end 0] + $last_x2) / 2}]
        } else {
            set gate_x [expr {$x + ($x1 + $x2) / 2}]
        }
        stub $row_gate($row) $gate_x $pad_y $gate $local
        return
    }

    # gate bars, strap and stub
    set strap_x [expr {$x + [lindex $stripes end 0] + 0.5}]
    set ys {}
    foreach pad $pads {
        set y [format %.3f [expr {$y0 + [lindex $pad 2]}]]
        if {![info exists bar_left($y)]} {
            set bar_left($y) [expr {$x + [lindex $pad 0]}]
            lappend ys $y
        }
        set bar_left($y) [expr {min($bar_left($y), $x + [lindex $pad 0])}]
    }
    foreach y $ys {
        rect li $bar_left($y) [expr {$y - 0.085}] [expr {$strap_x + 0.085}] [expr {$y + 0.085}]
    }
    set ys [lsort -real $ys]
    set gate_y [expr {$row_sdside($row) eq "below" ? [lindex $ys end] : [lindex $ys 0]}]
    rect li [expr {$strap_x - 0.085}] [lindex $ys 0] [expr {$strap_x + 0.085}] [lindex $ys end]
    centred_box $strap_x $gate_y 0.33 0.33
    paint li
    centred_box $strap_x $gate_y 0.17 0.17
    sky130::mcon_draw
    stub $row_gate($row) $strap_x $gate_y $gate $local
}

# ---- columns -----------------------------------------------------------------

# A column is its kind, its devices, its metal3 links {net from to} and its
# local track map.

proc half_nets {path half} {
    set p [string tolower $path]
    return [list gp$p$half in$p$half gn$half]
}

proc unit_column {top bottom} {
    global piece_n piece_p
    set devices {}
    foreach {rows label} [list {1 2} $top {4 3} $bottom] {
        lassign $label path half
        lassign [half_nets $path $half] gp in gn
        lassign $rows rp rn
        lappend devices [list $rp {*}$piece_p 0 1 $gp $in vdd]
        lappend devices [list $rn {*}$piece_n 0 1 $gn $in vss]
    }
    return [list unit $devices {} {}]
}

proc dummy_column {} {
    global piece_n piece_p
    set devices {}
    foreach row {1 4} {lappend devices [list $row {*}$piece_p 0 1 vdd vdd vdd]}
    foreach row {2 3} {lappend devices [list $row {*}$piece_n 0 1 vss vss vss]}
    return [list dummy $devices {} {}]
}

# trim slice: tiles of copies, code inverter and links
proc trim_columns {tag path copies sel selb mirror} {
    global code_inverter slice_nfet slice_pfet slice_switch tile_rows slice_tiles slice_dir
    set p [string tolower $path]
    set dp ${tag}_dp
    set dn ${tag}_dn
    set rows [expr {min($copies, $tile_rows)}]
    set local [dict create ch1 [dict create $selb LT] \
        ch2 [dict create $sel S1 $selb S2 gp${p}p P1 gp${p}n P2] ch0 [dict create $sel L]]
    set columns {}
    set first [expr {$mirror ? "flip" : ""}]
    set second [expr {$mirror ? "" : "flip"}]
    set slice_tiles($tag) {}
    set slice_dir($tag) [expr {$mirror ? -1 : 1}]
    for {set tile 0} {$tile < $copies / $rows} {incr tile} {
        set name ${tag}_$tile
        lappend slice_tiles($tag) $name
        # the islands' gate tracks, linked at the bank's first tile
        set links {}
        if {$tag eq "k${p}0" && $tile == 0} {
            set links [list [list gp${p}p ch0 ch2] [list gp${p}n ch4 ch2]]
        }
        lappend columns [list source [list \
            [list 2 {*}$slice_nfet 1 $rows gnp $dp vss $first] \
            [list 3 {*}$slice_nfet 1 $rows gnn $dn vss $first]] {} $local {} $name]
        lappend columns [list tile_switch [list \
            [list 2 {*}$slice_switch 1 $rows $sel $dp in${p}p $second strap] \
            [list 3 {*}$slice_switch 1 $rows $sel $dn in${p}n $second strap]] {} $local {} $name]
        lappend columns [list tile_switch [list \
            [list 2 {*}$slice_switch 1 $rows $selb $dp in${p}n $first] \
            [list 3 {*}$slice_switch 1 $rows $selb $dn in${p}p $first]] {} $local {} $name]
        lappend columns [list island [list \
            [list 5 {*}$slice_pfet 1 $rows gp${p}p $dp vdd $second] \
            [list 6 {*}$slice_pfet 1 $rows gp${p}n $dn vdd $second]] $links $local {} $name]
    }
    lassign $code_inverter iwn iln iwp ilp
    lappend columns [list inverter [list \
        [list 1 $iwp $ilp 1 1 $sel $selb vdd] [list 2 $iwn $iln 1 1 $sel $selb vss]] {} $local]
    lappend columns [list link {} [list [list $sel ch0 ch2] [list $selb ch1 ch2]] $local]
    if {$mirror} {return [lreverse $columns]}
    return $columns
}

# fixed slice: sources and switches
proc slice_columns {tag path copies sel selb mirror} {
    global slice_nfet slice_pfet slice_switch
    set p [string tolower $path]
    set dp ${tag}_dp
    set dn ${tag}_dn
    set shape [copy_shape $copies]
    set local [dict create ch1 [dict create $dp LB $selb LT] ch3 [dict create $dn LB] \
        ch2 [dict create $sel S1 $selb S2] ch0 [dict create $sel L]]
    set columns {}
    lappend columns [list source [list \
        [list 1 {*}$slice_pfet {*}$shape gp${p}p $dp vdd] [list 2 {*}$slice_nfet {*}$shape gnp $dp vss] \
        [list 3 {*}$slice_nfet {*}$shape gnn $dn vss] [list 4 {*}$slice_pfet {*}$shape gp${p}n $dn vdd]] \
        {} $local]
    lappend columns [list switch [list \
        [list 2 {*}$slice_switch {*}$shape $sel $dp in${p}p] \
        [list 3 {*}$slice_switch {*}$shape $sel $dn in${p}n]] {} $local]
    lappend columns [list switch [list \
        [list 2 {*}$slice_switch {*}$shape $selb $dp in${p}n] \
        [list 3 {*}$slice_switch {*}$shape $selb $dn in${p}p]] {} $local]
    if {$mirror} {return [lreverse $columns]}
    return $columns
}

proc column_style {kind} {
    return [expr {$kind in {unit dummy inverter} ? "unit" : "copies"}]
}

proc column_width {column} {
    global column_gap unit_pitch island_margin
    lassign $column kind devices links local width
    if {$kind eq "spacer"} {return $width}
    if {$kind eq "unit" || $kind eq "dummy"} {return $unit_pitch}
    if {$kind eq "link"} {return 1.6}
    set width 0
    foreach device $devices {
        set width [expr {max($width, [dict get [spec_cell $device [column_style $kind]] width])}]
    }
    if {$kind eq "tile_switch"} {return [expr {$width + 0.74}]}
    if {[column_style $kind] eq "copies"} {set width [expr {$width + 0.8}]}
    if {$kind eq "island"} {set width [expr {$width + 2 * $island_margin}]}
    return [expr {$width + $column_gap}]
}

# ---- the array ---------------------------------------------------------------

drc off
random seed 1
units internal
snap internal
file delete -force $cell_dir
file mkdir $cell_dir
addpath $cell_dir
cellname create druhm_gm_core
load druhm_gm_core

# pieces, p and n of every unit
set pieces {}
foreach path $unit_order {lappend pieces [list $path p] [list $path n]}
set count [llength $pieces]

set bank_a {}
set bank_c {}
set bank_b {}
for {set bit 0} {$bit < 6} {incr bit} {
    set copies [lindex $trim_copies $bit]
    lappend bank_a {*}[trim_columns ka$bit A $copies c0_$bit ka${bit}_selb 0]
    set bank_c [concat [trim_columns kc$bit C $copies c90_$bit kc${bit}_selb 1] $bank_c]
}
# The fixed bank's slices sit either side of the centre, the narrower one
# padded, so that the units stay symmetric.
lassign $fixed_slices up down
set bank_b_left [slice_columns kb0 B {*}$up 0]
set bank_b_right [slice_columns kb1 B {*}$down 1]
set left 0
set right 0
foreach column $bank_b_left {set left [expr {$left + [column_width $column]}]}
foreach column $bank_b_right {set right [expr {$right + [column_width $column]}]}
if {$left < $right} {
    lappend bank_b_left [list spacer {} {} {} [expr {$right - $left}]]
} elseif {$right < $left} {
    set bank_b_right [linsert $bank_b_right 0 [list spacer {} {} {} [expr {$left - $right}]]]
}
set bank_b [concat $bank_b_left $bank_b_right]

set columns [list [dummy_column] {*}$bank_a [dummy_column]]
for {set i 0} {$i < $count / 2} {incr i} {
    lappend columns [unit_column [lindex $pieces $i] [lindex $pieces [expr {$count - 1 - $i}]]]
}
lappend columns [dummy_column] {*}$bank_b [dummy_column]
for {set i [expr {$count / 2}]} {$i < $count} {incr i} {
    lappend columns [unit_column [lindex $pieces $i] [lindex $pieces [expr {$count - 1 - $i}]]]
}
lappend columns [dummy_column] {*}$bank_c [dummy_column]

# ---- rows and channels placed -----------------------------------------------

# reach of each row from its source and drain edge
array set reach {nfet 0 pfet 0}
array set diff_span {nfet 0 pfet 0}
foreach column $columns {
    lassign $column kind devices
    foreach device $devices {
        set row [lindex $device 0]
        set type $row_band($row)
        set cell [spec_cell $device [column_style $kind]]
        set span [expr {[dict get $cell diff_high] - [dict get $cell diff_low]}]
        if {$row_sdside($row) eq "below"} {
            set far [expr {[dict get $cell pad_high] - [dict get $cell diff_low]}]
        } else {
            set far [expr {[dict get $cell diff_high] - [dict get $cell pad_low]}]
        }
        set reach($type) [expr {max($reach($type), $far)}]
        set diff_span($type) [expr {max($diff_span($type), $span)}]
    }
}

set names [dict get $channel_tracks ch2]
set ch2_half [expr {([llength $names] - 1) / 2.0 * $track_pitch}]
set edge_n [expr {round(($ch2_half + 0.9 + $reach(nfet)) * 10) / 10.0}]
set ch1_base [expr {$edge_n + 2.0}]
set ch1_top [expr {$ch1_base + ([llength [dict get $channel_tracks ch1]] - 1) * $track_pitch}]
set edge_p [expr {$ch1_top + 1.8}]
set well_top [expr {$edge_p + $diff_span(pfet) + 0.6}]
set ch0_base [expr {round(($edge_p + $reach(pfet) + 1.2) * 10) / 10.0}]
array set row_edge [list 1 $edge_p 2 $edge_n 3 [expr {-$edge_n}] 4 [expr {-$edge_p}] \
    5 $edge_n 6 [expr {-$edge_n}]]
array set row_tap [list 1 [expr {$edge_p - 0.9}] 2 [expr {$edge_n + 0.9}] \
    3 [expr {-$edge_n - 0.9}] 4 [expr {-$edge_p + 0.9}] 5 [expr {$edge_n + 0.9}] \
    6 [expr {-$edge_n - 0.9}]]

# tracks as {name y}
set tracks [dict create]
set index 0
foreach name $names {
    dict lappend tracks ch2 [list $name [expr {($index - ([llength $names] - 1) / 2.0) * $track_pitch}]]
    incr index
}
foreach {channel mirror base} [list ch1 ch3 $ch1_base ch0 ch4 $ch0_base] {
    set index 0
    foreach name [dict get $channel_tracks $channel] {
        set y [expr {$base + $index * $track_pitch}]
        dict lappend tracks $channel [list $name $y]
        dict lappend tracks $mirror [list $name [expr {-$y}]]
        incr index
    }
}

proc track_half {name} {
    global signal_width rail_width
    if {$name eq "vdd" || $name eq "vss"} {return [expr {$rail_width / 2.0}]}
    return [expr {$signal_width / 2.0}]
}

# ---- devices and links -------------------------------------------------------

# columns centred on x = 0
set total 0
foreach column $columns {set total [expr {$total + [column_width $column]}]}
set x [expr {-$total / 2.0}]
set islands {}
foreach column $columns {
    set width [column_width $column]
    set centre [expr {round(($x + $width / 2.0) * 100) / 100.0}]
    lassign $column kind devices links local - tile
    foreach device $devices {
        place $centre $device [column_style $kind] $local $tile
    }
    set offset -0.4
    foreach link $links {
        lassign $link net from to
        set lx [expr {$centre + $offset}]
        set y1 [track_y $from $net $local]
        set y2 [track_y $to $net $local]
        rect metal3 [expr {$lx - 0.2}] $y1 [expr {$lx + 0.2}] $y2
        via2 $lx $y1
        via2 $lx $y2
        lappend track_points [list $from [format %.3f $y1] $net $lx] [list $to [format %.3f $y2] $net $lx]
        if {[regexp {^c(0|90)_[0-5]$} $net]} {
            centred_box $lx [expr {($y1 + $y2) / 2.0}] 0.4 0.4
            label $net c metal3
        }
        set offset 0.4
    }
    set x [expr {$x + $width}]
}
set array_left [expr {-$total / 2.0}]
set array_right [expr {$total / 2.0}]

# drain bars, one a row of copies, and the chain between tiles
foreach key [array names bar_x] {
    set xs [lsort -real $bar_x($key)]
    set bar_span($key) [list [lindex $xs 0] [lindex $xs end]]
    foreach y $bar_y($key) {
        rect metal2 [lindex $xs 0] [expr {$y - $bar_width / 2}] [lindex $xs end] [expr {$y + $bar_width / 2}]
        foreach x $xs {via1 $x $y}
    }
}

# Every tile carries its share of a chain link, the last one of a slice as
# a stub, so that the links add the same wiring to every copy.
set pitch 0
foreach column [lrange $bank_a 0 3] {set pitch [expr {$pitch + [column_width $column]}]}
foreach tag [array names slice_tiles] {
    foreach side {dp dn} {
        set previous ""
        foreach tile $slice_tiles($tag) {
            set key [list $tile ${tag}_$side]
            set ys $bar_y($key)
            set y [expr {$side eq "dp" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
            lassign $bar_span($key) x1 x2
            if {$previous ne ""} {
                set left [lindex $bar_span($previous) 1]
                set right $x1
                if {$left > $right} {
                    set left $x2
                    set right [lindex $bar_span($previous) 0]
                }
                rect metal2 $left [expr {$y - $bar_width / 2}] $right [expr {$y + $bar_width / 2}]
            }
            if {$tile eq [lindex $slice_tiles($tag) end]} {
                set stub_length [expr {($pitch - ($x2 - $x1)) * [llength $ys] / $tile_rows}]
                if {$slice_dir($tag) > 0} {
                    rect metal2 $x2 [expr {$y - $bar_width / 2}] [expr {$x2 + $stub_length}] [expr {$y + $bar_width / 2}]
                } else {
                    rect metal2 [expr {$x1 - $stub_length}] [expr {$y - $bar_width / 2}] $x1 [expr {$y + $bar_width / 2}]
                }
            }
            set previous $key
        }
    }
}

# ---- taps and wells ----------------------------------------------------------

proc tap_strip {diff contact y x1 x2} {
    rect $diff $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
}

# The inner rows' substrate taps stop short of each island, which has a
# well tap of its own on the same line.
foreach row {1 2 3 4} {
    set y $row_tap($row)
    if {$row_type($row) eq "pfet"} {
        tap_strip nsd nsc $y $array_left $array_right
        continue
    }
    set from $array_left
    foreach island [lsort -real -index 1 $islands] {
        lassign $island island_row x1 x2 y1 y2
        if {$row_tap($island_row) != $y} {continue}
        tap_strip psd psc $y $from [expr {$x1 - 0.4}]
        tap_strip nsd nsc $y [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]
        set from [expr {$x2 + 0.4}]
        if {$y > 0} {
            rect nwell $x1 $y1 $x2 [expr {$y + 0.55}]
        } else {
            rect nwell $x1 [expr {$y - 0.55}] $x2 $y2
        }
    }
    tap_strip psd psc $y $from $array_right
}
foreach sign {1 -1} {
    rect nwell [expr {$array_left - 0.3}] [expr {$sign * ($edge_p - 1.3)}] \
        [expr {$array_right + 0.3}] [expr {$sign * $well_top}]
}

# ---- tracks and spines -------------------------------------------------------

set spine_count [llength $spine_nets]
set outer_left [expr {$array_left - 1.0 - $spine_count * $spine_pitch}]
set outer_right [expr {$array_right + 1.0 + $spine_count * $spine_pitch}]

# full-length and extra tracks
dict for {channel list} $tracks {
    foreach track $list {
        lassign $track name y
        if {[regexp {^[A-Z]} $name]} {continue}
        set half [track_half $name]
        if {[regexp {^(.*)\+$} $name -> net]} {
            set span [expr {$extra_share($net) * $outer_right}]
            rect metal2 [expr {-$span}] [expr {$y - $half}] $span [expr {$y + $half}]
            foreach stub $stubs {
                lassign $stub stub_channel x y1 y2 stub_net
                if {$stub_channel eq $channel && $stub_net eq $net && $y1 < $y && $y < $y2 \
                        && abs($x) < $span - 0.3} {
                    via1 $x $y
                }
            }
            continue
        }
        rect metal2 $outer_left [expr {$y - $half}] $outer_right [expr {$y + $half}]
    }
}

# local tracks
array set extent {}
foreach point $track_points {
    lassign $point channel y net x
    if {![catch {track_y $channel $net {}}]} {continue}
    set key [list $channel $y $net]
    if {[info exists extent($key)]} {
        lassign $extent($key) x1 x2
        set extent($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set extent($key) [list $x $x]
    }
}
foreach key [array names extent] {
    lassign $key channel y net
    lassign $extent($key) x1 x2
    rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# metal1 bars between close vias
array set on_track {}
foreach point $track_points {
    lassign $point channel y net x
    lappend on_track([list $channel $y]) $x
}
foreach key [array names on_track] {
    set xs [lsort -real $on_track($key)]
    set y [lindex $key 1]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]
        set b [lindex $xs $i]
        if {$b - $a > 1e-6 && $b - $a < 0.55} {
            rect metal1 [expr {$a - 0.18}] [expr {$y - 0.13}] [expr {$b + 0.18}] [expr {$y + 0.13}]
        }
    }
}

# spines
set index 0
foreach net $spine_nets {
    set ys {}
    dict for {channel list} $tracks {
        foreach track $list {
            lassign $track name y
            if {$name eq $net} {lappend ys $y}
        }
    }
    set ys [lsort -real $ys]
    foreach side {-1 1} {
        set sx [expr {$side * ($array_right + 1.5 + ($spine_count - 1 - $index) * $spine_pitch)}]
        rect metal3 [expr {$sx - 0.2}] [lindex $ys 0] [expr {$sx + 0.2}] [lindex $ys end]
        foreach y $ys {via2 $sx $y}
    }
    incr index
}

# ---- ports -------------------------------------------------------------------

set port_tracks {
    gnp ch2 gnn ch2 gpap ch0 gpan ch0 gpbp ch0 gpbn ch0 gpcp ch0 gpcn ch0
    inap ch1 inan ch1 inbp ch1 inbn ch1 incp ch1 incn ch1 vdd ch1 vss ch1
}
foreach {net channel} $port_tracks {
    centred_box [expr {$outer_left + 0.3}] [track_y $channel $net {}] 0.4 0.36
    label $net c metal2
}

# ---- checks and output -------------------------------------------------------

# stubs of different nets too close
set conflicts 0
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $stubs $i] ci xi yi1 yi2 ni
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $j] cj xj yj1 yj2 nj
        if {$ci ne $cj || $ni eq $nj} {continue}
        if {abs($xi - $xj) < 0.43 && $yi1 < $yj2 + 0.45 && $yj1 < $yi2 + 0.45} {
            puts "stub conflict in $ci: $ni at $xi ($yi1..$yi2), $nj at $xj ($yj1..$yj2)"
            incr conflicts
        }
    }
}
puts "stub conflicts: $conflicts"

# unit centroids and device counts
foreach net {inap inan inbp inbn incp incn} {
    foreach type {nfet pfet} {
        set sum_x 0
        set sum_y 0
        set pieces 0
        foreach piece $placed([list $type $net]) {
            lassign $piece x y stripes
            if {$stripes != 3} {continue}
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr pieces
        }
        puts [format "centroid %s %s: %d pieces at %.3f, %.3f um" $net $type $pieces \
            [expr {$sum_x / $pieces}] [expr {$sum_y / $pieces}]]
    }
}
set devices 0
set fingers 0
set dummies 0
foreach key [array names placed] {
    foreach piece $placed($key) {
        lassign $piece x y stripes rows
        incr devices
        incr fingers [expr {($stripes - 1) * $rows}]
        if {[lindex $key 1] in {vdd vss}} {incr dummies}
    }
}
puts "generated devices: $devices with $fingers fingers, $dummies of them dummies"

select top cell
puts "core size: [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write build/layout/druhm_gm_core.gds
quit -noprompt
