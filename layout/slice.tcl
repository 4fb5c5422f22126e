# DEVICES
# Sizes as in cells/slice.sp (w is the total width). The script stops if the two disagree.
set devices {
    mode_inv_n     nfet_01v8      0.42  0.15  1
    mode_inv_p     pfet_01v8      0.84  0.15  1
    vin_nand_na    nfet_01v8      0.84  0.15  1
    vin_nand_nb    nfet_01v8      0.84  0.15  1
    vin_nand_pa    pfet_01v8      0.84  0.15  1
    vin_nand_pb    pfet_01v8      0.84  0.15  1
    vin_inv_n      nfet_01v8      0.84  0.15  1
    vin_inv_p      pfet_01v8      0.84  0.15  1
    cal_nand_na    nfet_01v8      0.84  0.15  1
    cal_nand_nb    nfet_01v8      0.84  0.15  1
    cal_nand_pa    pfet_01v8      0.84  0.15  1
    cal_nand_pb    pfet_01v8      0.84  0.15  1
    cal_inv_n      nfet_01v8      0.84  0.15  1
    cal_inv_p      pfet_01v8      0.84  0.15  1
    ref_nand_na    nfet_01v8      0.84  0.15  1
    ref_nand_nb    nfet_01v8      0.84  0.15  1
    ref_nand_pa    pfet_01v8      0.84  0.15  1
    ref_nand_pb    pfet_01v8      0.84  0.15  1
    ref_inv_n      nfet_01v8      0.84  0.15  1
    ref_inv_p      pfet_01v8      0.84  0.15  1
    cks_inv_n      nfet_01v8      0.42  0.15  1
    cks_inv_p      pfet_01v8      1     0.15  1
    sample_pos_n   nfet_01v8_lvt  1     0.15  1
    sample_pos_p   pfet_01v8      1     0.15  1
    sample_neg_n   nfet_01v8_lvt  1     0.15  1
    sample_neg_p   pfet_01v8      1     0.15  1
    tg_vin_n       nfet_01v8_lvt  2     0.15  1
    tg_vin_p       pfet_01v8      4     0.15  1
    tg_cal_n       nfet_01v8_lvt  2     0.15  1
    tg_cal_p       pfet_01v8      4     0.15  1
    tg_ref_n       nfet_01v8_lvt  2     0.15  1
    tg_ref_p       pfet_01v8      4     0.15  1
    tg_off_n       nfet_01v8_lvt  2     0.15  1
    tg_off_p       pfet_01v8      4     0.15  1
    hold_p         cap_mim_m3_1   3     3     1
    hold_n         cap_mim_m3_1   3     3     1
    boost_p        cap_mim_m3_1   1.6   1.6   1
    boost_n        cap_mim_m3_1   1.6   1.6   1
    in_p           nfet_01v8_lvt  16    0.15  2
    in_n           nfet_01v8_lvt  16    0.15  2
    tail_source    nfet_01v8      16    0.5   1
    tail_switch    nfet_01v8      8     0.15  1
    tail_trickle   nfet_01v8      0.42  0.5   1
    cross_np       nfet_01v8_lvt  1     0.15  1
    cross_nn       nfet_01v8_lvt  1     0.15  1
    cross_pp       pfet_01v8      1     0.15  1
    cross_pn       pfet_01v8      1     0.15  1
    reset_ip       pfet_01v8      2     0.15  1
    reset_in       pfet_01v8      2     0.15  1
    reset_lp       pfet_01v8      1     0.15  1
    reset_ln       pfet_01v8      1     0.15  1
    trim_p0_inv_n  nfet_01v8      0.42  0.15  1
    trim_p0_inv_p  pfet_01v8      0.42  0.15  1
    trim_p1_inv_n  nfet_01v8      0.42  0.15  1
    trim_p1_inv_p  pfet_01v8      0.42  0.15  1
    trim_p2_inv_n  nfet_01v8      0.42  0.15  1
    trim_p2_inv_p  pfet_01v8      0.42  0.15  1
    trim_p3_inv_n  nfet_01v8      0.42  0.15  1
    trim_p3_inv_p  pfet_01v8      0.42  0.15  1
    trim_n0_inv_n  nfet_01v8      0.42  0.15  1
    trim_n0_inv_p  pfet_01v8      0.42  0.15  1
    trim_n1_inv_n  nfet_01v8      0.42  0.15  1
    trim_n1_inv_p  pfet_01v8      0.42  0.15  1
    trim_n2_inv_n  nfet_01v8      0.42  0.15  1
    trim_n2_inv_p  pfet_01v8      0.42  0.15  1
    trim_n3_inv_n  nfet_01v8      0.42  0.15  1
    trim_n3_inv_p  pfet_01v8      0.42  0.15  1
    trim_p0_sw     pfet_01v8      0.42  0.15  1
    trim_p0_cap    nfet_01v8      0.42  0.25  1
    trim_p1_sw     pfet_01v8      0.84  0.15  2
    trim_p1_cap    nfet_01v8      0.84  0.25  2
    trim_p2_sw     pfet_01v8      1.68  0.15  4
    trim_p2_cap    nfet_01v8      1.68  0.25  4
    trim_p3_sw     pfet_01v8      3.36  0.15  8
    trim_p3_cap    nfet_01v8      3.36  0.25  8
    trim_n0_sw     pfet_01v8      0.42  0.15  1
    trim_n0_cap    nfet_01v8      0.42  0.25  1
    trim_n1_sw     pfet_01v8      0.84  0.15  2
    trim_n1_cap    nfet_01v8      0.84  0.25  2
    trim_n2_sw     pfet_01v8      1.68  0.15  4
    trim_n2_cap    nfet_01v8      1.68  0.25  4
    trim_n3_sw     pfet_01v8      3.36  0.15  8
    trim_n3_cap    nfet_01v8      3.36  0.25  8
    sr_q_na        nfet_01v8      1     0.15  1
    sr_q_nb        nfet_01v8      1     0.15  1
    sr_q_pa        pfet_01v8      1     0.15  1
    sr_q_pb        pfet_01v8      1     0.15  1
    sr_qb_na       nfet_01v8      1     0.15  1
    sr_qb_nb       nfet_01v8      1     0.15  1
    sr_qb_pa       pfet_01v8      1     0.15  1
    sr_qb_pb       pfet_01v8      1     0.15  1
}

# ROWS
# Bottom to top, each left to right and mirrored about the slice's axis at x = 0: the middle
# item of an odd row sits on the axis, and "|" marks the axis where the two sides differ in
# count. NAME/2 is one half of a device's fingers (the input pair's ABBA), dummy:NAME one finger
# of NAME with every terminal on the row's supply, and tap a substrate or well tie.
set rows {
    {tap cal_inv_p cal_nand_pb cal_nand_pa vin_inv_p vin_nand_pb vin_nand_pa
         trim_p3_inv_p trim_p2_inv_p trim_p1_inv_p trim_p0_inv_p |
         trim_n0_inv_p trim_n1_inv_p trim_n2_inv_p trim_n3_inv_p
         ref_nand_pa ref_nand_pb ref_inv_p cks_inv_p mode_inv_p tap}
    {tap cal_inv_n cal_nand_nb cal_nand_na vin_inv_n vin_nand_nb vin_nand_na
         trim_p3_inv_n trim_p2_inv_n trim_p1_inv_n trim_p0_inv_n |
         trim_n0_inv_n trim_n1_inv_n trim_n2_inv_n trim_n3_inv_n
         ref_nand_na ref_nand_nb ref_inv_n cks_inv_n mode_inv_n tap}
    {tap dummy:trim_p0_sw trim_p3_sw trim_p2_sw trim_p1_sw trim_p0_sw |
         trim_n0_sw trim_n1_sw trim_n2_sw trim_n3_sw dummy:trim_n0_sw tap}
    {tap dummy:trim_p0_cap trim_p3_cap trim_p2_cap trim_p1_cap trim_p0_cap |
         trim_n0_cap trim_n1_cap trim_n2_cap trim_n3_cap dummy:trim_n0_cap tap}
    {tap tail_switch/2 tail_source/2 dummy:in_p in_p/2 in_n/2 in_n/2 in_p/2 dummy:in_n tail_source/2 tail_switch/2 tap}
    {tap sr_q_na sr_q_nb cross_np tail_trickle cross_nn sr_qb_nb sr_qb_na tap}
    {tap sr_q_pa sr_q_pb reset_lp cross_pp reset_ip | reset_in cross_pn reset_ln sr_qb_pb sr_qb_pa tap}
    {tap tg_cal_n tg_vin_n sample_pos_n | sample_neg_n tg_ref_n tg_off_n tap}
    {tap tg_cal_p tg_vin_p sample_pos_p | sample_neg_p tg_ref_p tg_off_p tap}
}
set capacitors {hold_p boost_p boost_n hold_n}

# PORTS
# The column nets run through the slice on metal 3 and abut at the top and bottom edges. Their
# order pairs a quiet net with each moving one across the axis, CK on it. VIN and its twin VBN
# stand outermost, with room kept free beyond them, since VIN's load is budgeted.
set column_ports {VIN VDD CKS CK CAL VSS VBN}
set left_ports {VTAP TP3 TP2 TP1 TP0}
set right_ports {Q QB TN3 TN2 TN1 TN0}

# MIRROR
# Net pairs drawn as mirror images, left first
set mirror {gate_p gate_n mux_p mux_n int_p int_n latch_p latch_n Q QB sr_q_x sr_qb_x
    en_vin en_ref en_vin_b en_ref_b vin_nand_x ref_nand_x}
foreach k {0 1 2 3} {lappend mirror trim_p$k trim_n$k trim_p${k}_b trim_n${k}_b TP$k TN$k}
set partner [dict create]
foreach {a b} $mirror {
    dict set partner $a $b
    dict set partner $b $a
}

# GRID
set finger_max  2.0    ;# wider fingers are split, so a wider device stretches its row
set device_gap  0.45
set track_pitch 0.42
set trunk_pitch 0.7
set channel_min 1.6    ;# keeps nwell clear of the next row's ndiff
set edge_margin 0.3
set mim_clear   1.4    ;# MIM plates and capm keep 1.2 and 1.34 um from other metal 3

set schematic cells/slice.sp
set outdir build/layout
file mkdir $outdir/cells
snap internal
drc off

# HELPERS
proc u {v} {return [expr {round($v / 0.005)}]}

proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc lmin {values} {return [tcl::mathfunc::min {*}$values]}
proc lmax {values} {return [tcl::mathfunc::max {*}$values]}

# Rectangles of a saved cell by layer, in um
proc cell_shapes {file} {
    set shapes [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $handle
    return $shapes
}

proc shapes_bbox {shapes} {
    set xs {}
    set ys {}
    dict for {layer rects} $shapes {
        foreach r $rects {
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
        }
    }
    return [list [lmin $xs] [lmin $ys] [lmax $xs] [lmax $ys]]
}

# SCHEMATIC
# Connections come from the schematic itself, sizes from the table above.
set handle [open $schematic]
set text [regsub -all {\n\+} [read $handle] " "]
close $handle
set terminals [dict create]
set sizes [dict create]
foreach line [split $text \n] {
    set line [lindex [split $line ";"] 0]
    if {[regexp -nocase {^\.subckt\s+slice\s+(.*)$} $line -> ports]} {
        set port_order $ports
        continue
    }
    if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
    set nodes {}
    set params [dict create]
    foreach token $rest {
        if {[regexp {^sky130_fd_pr__(\S+)$} $token -> model]} {
            dict set params model $model
        } elseif {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
            dict set params $key $value
        } elseif {![dict exists $params model]} {
            lappend nodes $token
        }
    }
    dict set terminals $name $nodes
    dict set sizes $name $params
}

set table [dict create]
foreach {name model w l nf} $devices {
    dict set table $name [list $model $w $l $nf]
    if {![dict exists $sizes $name]} {error "$name is not in $schematic"}
    set s [dict get $sizes $name]
    set snf [expr {[dict exists $s nf] ? [dict get $s nf] : 1}]
    if {[dict get $s model] ne $model || [dict get $s w] != $w || [dict get $s l] != $l || $snf != $nf} {
        error "$name differs from $schematic: $s"
    }
}
dict for {name s} $sizes {
    if {![dict exists $table $name]} {error "$name of $schematic is not in the table"}
}

# DEVICE CELLS
# Gate contacts go on top only, so sources and drains leave downwards on metal 1. min_effl
# spreads the fingers until those contacts clear each other.
set cell_of [dict create]
proc device_cell {model w l nf} {
    global cell_of outdir
    set key [list $model $w $l $nf]
    if {[dict exists $cell_of $key]} {return [dict get $cell_of $key]}
    if {[string match cap_mim* $model]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
            guard 0 topc 1 botc 0 min_allc 0 min_effl 0.25]
    }
    cellname filepath $cell $outdir/cells
    writeall force $cell
    set shapes [cell_shapes $outdir/cells/$cell.mag]
    dict set cell_of $key [list $cell $shapes]
    return [list $cell $shapes]
}

load slice
cellname filepath slice $outdir
box values 0 0 0 0

# Drawn fingers of one device: count and width
proc fingers {name} {
    global table finger_max
    lassign [dict get $table $name] model w l nf
    set split [expr {int(ceil($w / $nf / $finger_max - 1e-6))}]
    set count [expr {$nf * $split}]
    return [list $count [expr {$w / $count}]]
}

# ROW ITEMS
# An item: kind (device, tap), cell, shapes, nets of the columns left to right, gate net
set items_of {}
set anchors {}
foreach row $rows {
    set polarity ""
    foreach entry $row {
        set name [regsub {^dummy:|/2$} $entry ""]
        if {$entry ni {tap |}} {
            set polarity [string index [lindex [dict get $table $name] 0] 0]
            break
        }
    }
    set supply [expr {$polarity eq "p" ? "VDD" : "VSS"}]
    set items {}
    set count [llength $row]
    set anchor [list [expr {$count % 2 ? "centre" : "axis"}] [expr {$count / 2}]]
    foreach entry $row {
        if {$entry eq "|"} {
            set anchor [list axis [llength $items]]
            continue
        }
        if {$entry eq "tap"} {
            lappend items [dict create kind tap polarity $polarity net $supply width 0.41]
            continue
        }
        set dummy [string match dummy:* $entry]
        set half [string match */2 $entry]
        set name [regsub {^dummy:|/2$} $entry ""]
        lassign [dict get $table $name] model w l nf
        lassign [fingers $name] count width
        if {$dummy} {set count 1}
        if {$half} {
            if {$count % 2} {error "$name has an odd number of fingers for ABBA"}
            set count [expr {$count / 2}]
        }
        lassign [device_cell $model $width $l $count] cell shapes
        if {$dummy} {
            set nets [list $supply $supply $supply $supply]
        } else {
            set nets [dict get $terminals $name]
            if {[lindex $nets 3] ne $supply} {error "$name has its body on [lindex $nets 3]"}
        }
        lassign [shapes_bbox $shapes] x0 y0 x1 y1
        lappend items [dict create kind device name $entry cell $cell shapes $shapes nets $nets \
            width [expr {$x1 - $x0}] polarity $polarity]
    }
    lappend items_of $items
    lappend anchors $anchor
}

# PLACEMENT ACROSS
# Mirrored items get mirrored x. Pins are (x, net).
set row_pins {}
set row_gates {}
set row_height {}
set row_extent {}
foreach items $items_of anchor $anchors {
    lassign $anchor kind index
    set widths [lmap item $items {dict get $item width}]
    set lefts {}
    if {$kind eq "centre"} {
        set x [expr {-[lindex $widths $index] / 2.0}]
        for {set i $index} {$i < [llength $items]} {incr i} {
            lappend lefts $x
            set x [expr {$x + [lindex $widths $i] + $device_gap}]
        }
        set x [expr {-[lindex $widths $index] / 2.0}]
    } else {
        set x [expr {$device_gap / 2.0}]
        for {set i $index} {$i < [llength $items]} {incr i} {
            lappend lefts $x
            set x [expr {$x + [lindex $widths $i] + $device_gap}]
        }
        set x [expr {$device_gap / 2.0}]
    }
    for {set i [expr {$index - 1}]} {$i >= 0} {incr i -1} {
        set x [expr {$x - $device_gap - [lindex $widths $i]}]
        set lefts [linsert $lefts 0 $x]
    }
    set placed {}
    set sd {}
    set gates {}
    set height 0
    foreach item $items x $lefts {
        set width [dict get $item width]
        set centre [expr {round(($x + $width / 2.0) / 0.005) * 0.005}]
        dict set item x $centre
        if {[dict get $item kind] eq "tap"} {
            lappend sd [list $centre [dict get $item net]]
            set height [expr {max($height, 0.5)}]
        } else {
            set shapes [dict get $item shapes]
            lassign [shapes_bbox $shapes] bx0 by0 bx1 by1
            set diff [expr {[dict get $item polarity] eq "p" ? "pdiff" : "ndiff"}]
            set diff_bottom [lmin [lmap r [dict get $shapes $diff] {lindex $r 1}]]
            # origin offsets so that the cell sits centred at x and its diffusion starts at 0
            dict set item dx [expr {$centre - ($bx0 + $bx1) / 2.0}]
            dict set item dy [expr {-$diff_bottom}]
            lassign [dict get $item nets] drain gate source
            set columns [lsort -real [lmap r [dict get $shapes ${diff}c] {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
            # a mirrored device with an odd count of columns keeps its order
            set flip [expr {$centre > 0.001 && [llength $columns] % 2 == 0}]
            set k 0
            foreach cx $columns {
                set net [expr {($k % 2) == $flip ? $drain : $source}]
                lappend sd [list [expr {$cx + [dict get $item dx]}] $net]
                incr k
            }
            set pads [lsort -real -index 0 [lmap r [dict get $shapes polycont] {
                list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0 + [dict get $item dx]}] [lindex $r 1] [lindex $r 3]}]]
            set pad_top [expr {[lindex $pads 0 2] + [dict get $item dy] + 0.03}]
            set mid [lindex $pads [expr {[llength $pads] / 2}] 0]
            dict set item pads $pads
            dict set item pad_top $pad_top
            lappend gates [list $mid $gate $pad_top]
            set height [expr {max($height, $pad_top)}]
        }
        lappend placed $item
    }
    set items_of [lreplace $items_of [llength $row_pins] [llength $row_pins] $placed]
    lappend row_pins $sd
    lappend row_gates $gates
    lappend row_height $height
    lappend row_extent [list [lindex $lefts 0] [expr {[lindex $lefts end] + [lindex $widths end]}]]
}

# MIM CAPACITORS
# In one row above the last channel: hold and boost on either side, the column nets between.
set cap_items {}
foreach name $capacitors {
    lassign [dict get $table $name] model w l
    lassign [device_cell $model $w $l 1] cell shapes
    lassign [shapes_bbox [dict create m3 [dict get $shapes metal3]]] x0 y0 x1 y1
    lappend cap_items [dict create name $name cell $cell shapes $shapes width [expr {$x1 - $x0}] \
        height [expr {$y1 - $y0}] nets [dict get $terminals $name]]
}
set half_caps [expr {[llength $cap_items] / 2}]
set cap_group 0
foreach item [lrange $cap_items 0 [expr {$half_caps - 1}]] {
    set cap_group [expr {$cap_group + [dict get $item width] + $mim_clear}]
}
set column_band [expr {[llength $column_ports] * $trunk_pitch + 2 * $mim_clear}]
set quiet 0.7    ;# room kept free either side of VIN and VBN
set half_width [expr {max([lmax [lmap e $row_extent {expr {max(-[lindex $e 0], [lindex $e 1])}}]], $cap_group + $column_band / 2.0)}]

# CHANNEL NETS
# Channel c lies below row c. Its lower part (half 2c) holds the gate tracks of row c-1, its
# upper part (half 2c+1) the source and drain tracks of row c; the last channel's upper part
# serves the MIMs, which sit above it.
set row_count [llength $rows]
set mim_half [expr {2 * $row_count + 1}]
set half_pins [dict create]    ;# half -> {x net} ...
for {set r 0} {$r < $row_count} {incr r} {
    foreach p [lindex $row_pins $r] {dict lappend half_pins [expr {2 * $r + 1}] $p}
    foreach g [lindex $row_gates $r] {dict lappend half_pins [expr {2 * $r + 2}] [lrange $g 0 1]}
}

# MIM pins: bottom plate on metal 3, top plate brought down on metal 4 to a via. The right
# pair is drawn flipped, so that CK and the gate nodes meet both pairs alike.
set x [expr {-$half_width}]
set index 0
foreach item $cap_items {
    if {$index == $half_caps} {
        set x [expr {$half_width - $cap_group + $mim_clear}]
    }
    set shapes [dict get $item shapes]
    lassign [shapes_bbox [dict create m3 [dict get $shapes metal3]]] bx0 by0 bx1 by1
    set flip [expr {$index >= $half_caps}]
    dict set item flip $flip
    dict set item left $x
    dict set item by0 $by0
    lassign [lindex [dict get $shapes mimcapcontact] 0] tx0 ty0 tx1 ty1
    set tc [expr {round(($tx0 + $tx1) / 2.0 / 0.005) * 0.005}]
    if {$flip} {
        dict set item dx [expr {$x + $bx1}]
        set top_x [expr {$x + $bx1 - $tc}]
        set bottom_x [expr {$x + 0.4}]
    } else {
        dict set item dx [expr {$x - $bx0}]
        set top_x [expr {$x - $bx0 + $tc}]
        set bottom_x [expr {$x + $bx1 - $bx0 - 0.4}]
    }
    lassign [dict get $item nets] top_net bottom_net
    dict set item pins [list [list $top_x $top_net top [expr {$ty0 - $by0}]] [list $bottom_x $bottom_net bottom 0]]
    dict lappend half_pins $mim_half [list $top_x $top_net] [list $bottom_x $bottom_net]
    lset cap_items $index $item
    set x [expr {$x + [dict get $item width] + $mim_clear}]
    incr index
}

set parts_of [dict create]
set pin_xs [dict create]
dict for {half pins} $half_pins {
    foreach p $pins {
        lassign $p x net
        if {![dict exists $parts_of $net] || $half ni [dict get $parts_of $net]} {
            dict lappend parts_of $net $half
        }
        dict lappend pin_xs $net $x
    }
}

# TRUNKS
# One vertical metal 3 line a net, where the net uses more than one channel part. Lines keep
# clear of each other, of the MIM stubs and, for column nets, of the capacitors. Spans are
# counted in channel halves here, the capacitors being half 2n+3.
set blocked {}
foreach item $cap_items {
    foreach pin [dict get $item pins] {
        set px [lindex $pin 0]
        lappend blocked [list [expr {$px - 0.21}] [expr {$px + 0.21}] $mim_half [expr {$mim_half + 1}]]
    }
    set x0 [dict get $item left]
    lappend blocked [list [expr {$x0 - $mim_clear + 0.3}] [expr {$x0 + [dict get $item width] + $mim_clear - 0.3}] \
        [expr {$mim_half + 2}] [expr {$mim_half + 2}]]
}

set trunk [dict create]
set spans {}
dict for {net halves} $parts_of {
    set full [expr {$net in $column_ports}]
    if {[llength $halves] < 2 && !$full} continue
    if {$full} {
        lappend spans [list $net -1 [expr {$mim_half + 2}] 2]
    } else {
        lappend spans [list $net [lmin $halves] [lmax $halves] [dict exists $partner $net]]
    }
}
set spans [lsort -integer -decreasing -index 3 $spans]
set span_of [dict create]
foreach entry $spans {dict set span_of [lindex $entry 0] [lrange $entry 1 2]}

proc trunk_clear {x h0 h1} {
    global blocked half_width
    if {abs($x) > $half_width - 0.2} {return 0}
    foreach b $blocked {
        lassign $b bx0 bx1 bh0 bh1
        if {$x + 0.19 + 0.3 > $bx0 && $x - 0.19 - 0.3 < $bx1 && $h1 + 1 >= $bh0 && $h0 - 1 <= $bh1} {return 0}
    }
    return 1
}

# A net and its partner take mirrored places, the left one leading. A doubled net has a
# trunk on either side, since its one trunk would stand beside only one of a pair.
set doubled {tail VTAP}
foreach entry $spans {
    lassign $entry net h0 h1 full
    set full [expr {$full == 2}]
    if {[dict exists $trunk $net]} continue
    set twin [expr {$net in $doubled ? $net : ""}]
    if {[dict exists $partner $net] && [dict exists $span_of [dict get $partner $net]]} {
        set twin [dict get $partner $net]
    }
    if {$full} {
        set want [expr {([lsearch $column_ports $net] - ([llength $column_ports] - 1) / 2.0) * $trunk_pitch}]
    } else {
        set xs [dict get $pin_xs $net]
        set want [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    }
    set found ""
    for {set step 0} {$step < 2000 && $found eq ""} {incr step} {
        foreach sign {1 -1} {
            set x [expr {round(($want + $sign * $step * 0.05) / 0.005) * 0.005}]
            if {![trunk_clear $x $h0 $h1]} continue
            if {$twin ne ""} {
                lassign [dict get $span_of $twin] t0 t1
                if {abs($x) < 0.5 || ![trunk_clear [expr {-$x}] $t0 $t1]} continue
            }
            set found $x
            break
        }
    }
    if {$found eq ""} {error "no room for the trunk of $net"}
    dict set trunk $net $found
    set room [expr {$net in {VIN VBN} ? $quiet : 0.19}]
    lappend blocked [list [expr {$found - $room}] [expr {$found + $room}] $h0 $h1]
    if {$twin eq $net} {
        dict set trunk $net [list $found [expr {-$found}]]
        lappend blocked [list [expr {-$found - 0.19}] [expr {-$found + 0.19}] $h0 $h1]
    } elseif {$twin ne ""} {
        dict set trunk $twin [expr {-$found}]
        lassign [dict get $span_of $twin] t0 t1
        lappend blocked [list [expr {-$found - 0.19}] [expr {-$found + 0.19}] $t0 $t1]
    }
}

# TRACKS
# Metal 2, packed left edge first: nets of one channel part that do not overlap share a track.
# A side port's first track runs out to its edge; Q and QB run out side by side.
set right [expr {$half_width + $edge_margin}]
set left [expr {-$right}]
set track_of [dict create]    ;# "half net" -> {track x0 x1 xs}
set track_count [dict create]
set port_done {}
set swapped [dict create]
foreach half [lsort -integer [dict keys $half_pins]] {
    set spans {}
    set runs [dict create]
    foreach net [lsort -unique [lmap p [dict get $half_pins $half] {lindex $p 1}]] {
        set xs [lmap p [dict get $half_pins $half] {expr {[lindex $p 1] eq $net ? [lindex $p 0] : [continue]}}]
        set all $xs
        if {[dict exists $trunk $net]} {lappend all {*}[dict get $trunk $net]}
        set x0 [expr {[lmin $all] - 0.2}]
        set x1 [expr {[lmax $all] + 0.2}]
        if {$net ni $port_done && $net in [concat $left_ports $right_ports]} {
            dict set runs $net 1
            lappend port_done $net
        }
        lappend spans [list $net $x0 $x1 $xs]
    }

    # A pair of which one crosses the axis takes one symmetric extent on neighbouring tracks,
    # between two VSS shields, so that both see the same neighbours. Which of the two lies lower
    # alternates from one channel part to the next.
    set across {}
    foreach span $spans {
        lassign $span net x0 x1
        set twin [expr {[dict exists $partner $net] ? [dict get $partner $net] : ""}]
        if {($x0 < -0.01 && $x1 > 0.01) || ([dict exists $runs $net] && [dict exists $runs $twin] && $net in $right_ports)} {
            lappend across $net
            if {[dict exists $partner $net]} {lappend across [dict get $partner $net]}
        }
    }
    set crossing {}
    set sides {}
    foreach span $spans {
        if {[lindex $span 0] in $across} {lappend crossing $span} else {lappend sides $span}
    }
    set reach [dict create]
    foreach span $crossing {
        lassign $span net x0 x1
        dict set reach $net [expr {max(-$x0, $x1)}]
    }
    set order {}
    foreach span [lsort -real -index 1 $crossing] {
        lassign $span net x0 x1 xs
        if {[lsearch -index 0 $order $net] >= 0} continue
        set twin [expr {[dict exists $partner $net] ? [dict get $partner $net] : ""}]
        if {$twin ne "" && [dict exists $reach $twin]} {
            set r [expr {max([dict get $reach $net], [dict get $reach $twin])}]
            set both [lsort [list $net $twin]]
            if {[dict exists $swapped $both]} {
                set both [lreverse $both]
                dict unset swapped $both
            } else {
                dict set swapped $both 1
            }
            set r [expr {max($r, abs([lindex [dict get $trunk VSS] 0]) + 0.2)}]
            if {![string match VSS/* [lindex $order end 0]]} {
                lappend order [list VSS/[llength $order] [expr {-$r}] $r {}]
            }
            foreach n $both {
                set s [lindex $crossing [lsearch -index 0 $crossing $n]]
                lappend order [list $n [expr {-$r}] $r [lindex $s 3]]
            }
            lappend order [list VSS/[llength $order] [expr {-$r}] $r {}]
        } else {
            lappend order $span
        }
    }

    # side ports run out to their edge
    proc run_out {span} {
        global left right left_ports
        upvar runs runs
        lassign $span net x0 x1 xs
        if {![dict exists $runs $net]} {return $span}
        if {$net in $left_ports} {return [list $net $left $x1 $xs]}
        return [list $net $x0 $right $xs]
    }
    set order [lmap span $order {run_out $span}]
    set sides [lmap span $sides {run_out $span}]

    # then the left side, each span's mirror image on its track, and the rest
    set busy {}
    proc place_span {span track} {
        upvar busy busy track_of track_of half half
        lassign $span net x0 x1 xs
        if {$track < 0} {
            for {set t 0} {$t < [llength $busy]} {incr t} {
                set free 1
                foreach b [lindex $busy $t] {
                    if {$x0 < [lindex $b 1] + 0.14 && $x1 + 0.14 > [lindex $b 0]} {set free 0; break}
                }
                if {$free} {set track $t; break}
            }
        }
        if {$track < 0} {set track [llength $busy]}
        while {[llength $busy] <= $track} {lappend busy {}}
        lset busy $track [concat [lindex $busy $track] [list [list $x0 $x1]]]
        dict set track_of "$half $net" [list $track $x0 $x1 $xs]
        return $track
    }
    foreach span $order {place_span $span [llength $busy]}
    set rights [lsort -real -index 1 [lmap span $sides {expr {[lindex $span 1] >= -0.01 ? $span : [continue]}}]]
    foreach span [lsort -real -index 1 $sides] {
        lassign $span net x0 x1
        if {$x0 >= -0.01} continue
        set track [place_span $span -1]
        set twin [expr {[dict exists $partner $net] ? [dict get $partner $net] : $net}]
        set k [lsearch -index 0 $rights $twin]
        if {$k < 0} continue
        lassign [lindex $rights $k] - m0 m1
        if {abs($m0 + $x1) > 0.05 || abs($m1 + $x0) > 0.05} continue
        set free 1
        foreach b [lindex $busy $track] {
            if {$m0 < [lindex $b 1] + 0.14 && $m1 + 0.14 > [lindex $b 0]} {set free 0; break}
        }
        if {$free} {
            place_span [lindex $rights $k] $track
            set rights [lreplace $rights $k $k]
        }
    }
    foreach span $rights {place_span $span -1}
    dict set track_count $half [llength $busy]
}

# PLACEMENT UPWARDS
proc half_tracks {half} {
    global track_count
    return [expr {[dict exists $track_count $half] ? [dict get $track_count $half] : 0}]
}
set y $edge_margin
set half_y [dict create]     ;# half -> y of its first track
set row_y {}
for {set c 0} {$c <= $row_count} {incr c} {
    set start $y
    set y [expr {$y + 0.3}]
    dict set half_y [expr {2 * $c}] $y
    set y [expr {$y + [half_tracks [expr {2 * $c}]] * $track_pitch + 0.1}]
    dict set half_y [expr {2 * $c + 1}] $y
    set y [expr {$y + [half_tracks [expr {2 * $c + 1}]] * $track_pitch}]
    if {$c == $row_count} break
    set y [expr {max($y + 0.1, $start + $channel_min)}]
    lappend row_y $y
    set y [expr {$y + [lindex $row_height $c]}]
}
set cap_y [expr {$y + $mim_clear + 0.6}]
set top [expr {$cap_y + [lmax [lmap item $cap_items {dict get $item height}]] + $edge_margin}]

proc track_y {half net} {
    global track_of half_y track_pitch
    return [expr {[dict get $half_y $half] + [lindex [dict get $track_of "$half $net"] 0] * $track_pitch}]
}

# DRAWING
load slice

# devices, gate bars and taps
set r 0
foreach items $items_of {
    set base [lindex $row_y $r]
    foreach item $items {
        if {[dict get $item kind] eq "tap"} {
            set x [dict get $item x]
            set pol [dict get $item polarity]
            set diff [expr {$pol eq "p" ? "nsubdiff" : "psubdiff"}]
            set cont [expr {$pol eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
            set y0 [expr {$base + 0.06}]
            set y1 [expr {$base + 0.44}]
            rect $diff [expr {$x - 0.205}] [expr {$y0 - 0.12}] [expr {$x + 0.205}] [expr {$y1 + 0.12}]
            rect $cont [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
            rect li [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
            rect viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
            rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.06}] [expr {$x + 0.115}] [expr {$y1 + 0.06}]
            continue
        }
        set dx [dict get $item dx]
        set dy [expr {[dict get $item dy] + $base}]
        box values [u $dx] [u $dy] [u $dx] [u $dy]
        getcell [dict get $item cell] child 0 0
        set pads [dict get $item pads]
        if {[llength $pads] > 1} {
            lassign [lindex $pads 0] px0 py0 py1
            set px1 [lindex $pads end 0]
            rect m1 [expr {$px0 - 0.145}] [expr {$py0 + $dy - 0.03}] [expr {$px1 + 0.145}] [expr {$py1 + $dy + 0.03}]
        }
    }
    incr r
}

# wells: one nwell over each run of pfet rows
set r 0
set well ""
foreach items $items_of {
    set pol [dict get [lindex $items 0] polarity]
    set y0 [expr {[lindex $row_y $r] - 0.45}]
    set y1 [expr {[lindex $row_y $r] + [lindex $row_height $r] + 0.4}]
    lassign [lindex $row_extent $r] x0 x1
    if {$pol eq "p"} {
        if {$well eq ""} {
            set well [list [expr {$x0 - 0.4}] $y0 [expr {$x1 + 0.4}] $y1]
        } else {
            lassign $well wx0 wy0 wx1 wy1
            set well [list [expr {min($wx0, $x0 - 0.4)}] $wy0 [expr {max($wx1, $x1 + 0.4)}] $y1]
        }
    } elseif {$well ne ""} {
        rect nwell {*}$well
        set well ""
    }
    incr r
}
if {$well ne ""} {rect nwell {*}$well}

# stubs from pins to their tracks
for {set r 0} {$r < $row_count} {incr r} {
    set base [lindex $row_y $r]
    foreach p [lindex $row_pins $r] {
        lassign $p x net
        set ty [track_y [expr {2 * $r + 1}] $net]
        rect m1 [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] [expr {$base + 0.1}]
        via1 $x $ty
    }
    foreach g [lindex $row_gates $r] {
        lassign $g x net pad_top
        set ty [track_y [expr {2 * $r + 2}] $net]
        rect m1 [expr {$x - 0.13}] [expr {$base + $pad_top - 0.2}] [expr {$x + 0.13}] [expr {$ty + 0.18}]
        via1 $x $ty
    }
}

# capacitors and their stubs
foreach item $cap_items {
    set dx [dict get $item dx]
    set dy [expr {$cap_y - [dict get $item by0]}]
    box values [u $dx] [u $dy] [u $dx] [u $dy]
    if {[dict get $item flip]} {
        getcell [dict get $item cell] h child 0 0
    } else {
        getcell [dict get $item cell] child 0 0
    }
    foreach pin [dict get $item pins] {
        lassign $pin x net kind plate
        set ty [track_y $mim_half $net]
        if {$kind eq "top"} {
            set vy [expr {$cap_y - $mim_clear - 0.16}]
            rect m4 [expr {$x - 0.2}] [expr {$vy - 0.165}] [expr {$x + 0.2}] [expr {$cap_y + $plate + 0.3}]
            via3 $x $vy
            rect m3 [expr {$x - 0.21}] [expr {$ty - 0.165}] [expr {$x + 0.21}] [expr {$vy + 0.16}]
        } else {
            rect m3 [expr {$x - 0.21}] [expr {$ty - 0.165}] [expr {$x + 0.21}] [expr {$cap_y + 0.3}]
        }
        via2 $x $ty
    }
}

# tracks, trunks, net and port labels
set trunk_ys [dict create]
set named {}
dict for {key t} $track_of {
    lassign $key half net
    lassign $t track x0 x1 xs
    set ty [track_y $half $net]
    set net [lindex [split $net /] 0]    ;# VSS/k shields a crossing pair
    rect m2 $x0 [expr {$ty - 0.14}] $x1 [expr {$ty + 0.14}]
    if {$net ni $port_order && $net ni $named} {
        set lx [lindex $xs 0]
        box values [u [expr {$lx - 0.1}]] [u [expr {$ty - 0.1}]] [u [expr {$lx + 0.1}]] [u [expr {$ty + 0.1}]]
        label $net c m2
        lappend named $net
    }
    if {[dict exists $trunk $net]} {
        foreach x [dict get $trunk $net] {via2 $x $ty}
        dict lappend trunk_ys $net $ty
    }
    if {$x0 == $left} {
        box values [u $left] [u [expr {$ty - 0.14}]] [u [expr {$left + 0.3}]] [u [expr {$ty + 0.14}]]
        label $net w m2
        port make
    }
    if {$x1 == $right} {
        box values [u [expr {$right - 0.3}]] [u [expr {$ty - 0.14}]] [u $right] [u [expr {$ty + 0.14}]]
        label $net e m2
        port make
    }
}
dict for {net xs} $trunk {
  foreach x $xs {
    if {$net in $column_ports} {
        set y0 0
        set y1 $top
    } else {
        set y0 [expr {[lmin [dict get $trunk_ys $net]] - 0.2}]
        set y1 [expr {[lmax [dict get $trunk_ys $net]] + 0.2}]
    }
    rect m3 [expr {$x - 0.19}] $y0 [expr {$x + 0.19}] $y1
    if {$net in $column_ports} {
        box values [u [expr {$x - 0.19}]] 0 [u [expr {$x + 0.19}]] [u 0.38]
        label $net s m3
        port make
    }
  }
}

# OUTPUT
box values [u $left] 0 [u $right] [u $top]
puts "slice: [format %.2f [expr {$right - $left}]] x [format %.2f $top] um"
save
gds write $outdir/slice.gds
quit -noprompt
