# DEVICES
# Sizes as in cells/slice.sp (w is the total width). The script stops if the two disagree.
set devices {
    mode_inv_n      nfet_01v8      0.42  0.15  1
    mode_inv_p      pfet_01v8      0.84  0.15  1
    vin_nor_na      nfet_01v8      0.42  0.15  1
    vin_nor_nb      nfet_01v8      0.42  0.15  1
    vin_nor_pa      pfet_01v8      0.84  0.15  1
    vin_nor_pb      pfet_01v8      0.84  0.15  1
    cal_nor_na      nfet_01v8      0.42  0.15  1
    cal_nor_nb      nfet_01v8      0.42  0.15  1
    cal_nor_pa      pfet_01v8      0.84  0.15  1
    cal_nor_pb      pfet_01v8      0.84  0.15  1
    vin_inv_n       nfet_01v8      0.42  0.15  1
    vin_inv_p       pfet_01v8      0.84  0.15  1
    cal_inv_n       nfet_01v8      0.42  0.15  1
    cal_inv_p       pfet_01v8      0.84  0.15  1
    tg_vin_n        nfet_01v8_lvt  3     0.15  1
    tg_vin_p        pfet_01v8_lvt  14    0.35  2
    tg_cal_n        nfet_01v8_lvt  3     0.15  1
    tg_cal_p        pfet_01v8_lvt  14    0.35  2
    tg_ref_n        nfet_01v8_lvt  3     0.15  1
    tg_ref_p        pfet_01v8_lvt  14    0.35  2
    tg_off_n        nfet_01v8_lvt  3     0.15  1
    tg_off_p        pfet_01v8_lvt  14    0.35  2
    pre_in_p        nfet_01v8_lvt  32    0.5   4
    pre_in_n        nfet_01v8_lvt  32    0.5   4
    pre_cas_p       nfet_01v8_lvt  8     0.5   2
    pre_cas_n       nfet_01v8_lvt  8     0.5   2
    pre_load_p      res_high_po    1.41  40    1
    pre_load_n      res_high_po    1.41  40    1
    pre_tail        nfet_01v8      16    1     1
    sa_in_p         nfet_01v8_lvt  6     0.3   2
    sa_in_n         nfet_01v8_lvt  6     0.3   2
    sa_switch       nfet_01v8      8     0.15  1
    sa_tail         nfet_01v8      16    0.15  2
    cross_np        nfet_01v8_lvt  2     0.3   1
    cross_nn        nfet_01v8_lvt  2     0.3   1
    cross_pp        pfet_01v8      2     0.3   1
    cross_pn        pfet_01v8      2     0.3   1
    reset_ip        pfet_01v8      2     0.3   1
    reset_in        pfet_01v8      2     0.3   1
    reset_lp        pfet_01v8      2     0.3   1
    reset_ln        pfet_01v8      2     0.3   1
    ballast_p       nfet_01v8      3.78  0.15  9
    ballast_n       nfet_01v8      3.78  0.15  9
    trim_p0_inv_n   nfet_01v8      0.42  0.15  1
    trim_p0_inv_p   pfet_01v8      0.42  0.15  1
    trim_p1_inv_n   nfet_01v8      0.42  0.15  1
    trim_p1_inv_p   pfet_01v8      0.42  0.15  1
    trim_p2_inv_n   nfet_01v8      0.42  0.15  1
    trim_p2_inv_p   pfet_01v8      0.42  0.15  1
    trim_p3_inv_n   nfet_01v8      0.42  0.15  1
    trim_p3_inv_p   pfet_01v8      0.42  0.15  1
    trim_n0_inv_n   nfet_01v8      0.42  0.15  1
    trim_n0_inv_p   pfet_01v8      0.42  0.15  1
    trim_n1_inv_n   nfet_01v8      0.42  0.15  1
    trim_n1_inv_p   pfet_01v8      0.42  0.15  1
    trim_n2_inv_n   nfet_01v8      0.42  0.15  1
    trim_n2_inv_p   pfet_01v8      0.42  0.15  1
    trim_n3_inv_n   nfet_01v8      0.42  0.15  1
    trim_n3_inv_p   pfet_01v8      0.42  0.15  1
    trim_p0_sw      pfet_01v8      0.42  0.15  1
    trim_p0_swn     nfet_01v8      0.42  0.15  1
    trim_p0_cap     nfet_01v8      0.42  0.15  1
    trim_p1_sw      pfet_01v8      0.84  0.15  2
    trim_p1_swn     nfet_01v8      0.84  0.15  2
    trim_p1_cap     nfet_01v8      0.84  0.15  2
    trim_p2_sw      pfet_01v8      1.68  0.15  4
    trim_p2_swn     nfet_01v8      1.68  0.15  4
    trim_p2_cap     nfet_01v8      1.68  0.15  4
    trim_p3_sw      pfet_01v8      3.36  0.15  8
    trim_p3_swn     nfet_01v8      3.36  0.15  8
    trim_p3_cap     nfet_01v8      3.36  0.15  8
    trim_n0_sw      pfet_01v8      0.42  0.15  1
    trim_n0_swn     nfet_01v8      0.42  0.15  1
    trim_n0_cap     nfet_01v8      0.42  0.15  1
    trim_n1_sw      pfet_01v8      0.84  0.15  2
    trim_n1_swn     nfet_01v8      0.84  0.15  2
    trim_n1_cap     nfet_01v8      0.84  0.15  2
    trim_n2_sw      pfet_01v8      1.68  0.15  4
    trim_n2_swn     nfet_01v8      1.68  0.15  4
    trim_n2_cap     nfet_01v8      1.68  0.15  4
    trim_n3_sw      pfet_01v8      3.36  0.15  8
    trim_n3_swn     nfet_01v8      3.36  0.15  8
    trim_n3_cap     nfet_01v8      3.36  0.15  8
    sr_q_na         nfet_01v8      1     0.15  1
    sr_q_nb         nfet_01v8      1     0.15  1
    sr_q_pa         pfet_01v8      1     0.15  1
    sr_q_pb         pfet_01v8      1     0.15  1
    sr_qb_na        nfet_01v8      1     0.15  1
    sr_qb_nb        nfet_01v8      1     0.15  1
    sr_qb_pa        pfet_01v8      1     0.15  1
    sr_qb_pb        pfet_01v8      1     0.15  1
}

# PORTS AND MIRROR
# The column nets run through the slice on metal 3 and abut at the top and bottom edges. VTAP
# and the trim words leave on metal 2 at the sides; Q and QB are labelled on their metal 2
# crossing below the StrongARM pair.
set column_ports {VIN CAL VBN VCAS VDD CK VSS VBS}
set column_x {-12.7 -11.95 -4.6 -3.0 -1.4 0 3.0 4.6}

# Net pairs drawn as mirror images. The right half is the left one drawn again with x negated
# and each net replaced by its partner.
set mirror {gate_p gate_n cas_p cas_n pre_p pre_n int_p int_n latch_p latch_n Q QB sr_q_x sr_qb_x}
foreach k {0 1 2 3} {lappend mirror trim_p$k trim_n$k trim_p${k}_b trim_n${k}_b TP$k TN$k}
set partner [dict create]
foreach {a b} $mirror {
    dict set partner $a $b
    dict set partner $b $a
}

set schematic cells/slice.sp
set outdir build/layout
snap internal
drc off

# HELPERS
set mx 1    ;# -1 while the right half is drawn
set oy 0    ;# lift of the part being drawn, which keeps its own y coordinates
proc u {v} {return [expr {round($v / 0.005)}]}

proc rect {layer x0 y0 x1 y1} {
    global mx oy
    set a [expr {$mx * $x0}]
    set b [expr {$mx * $x1}]
    set y0 [expr {$y0 + $oy}]
    set y1 [expr {$y1 + $oy}]
    box values [u [expr {min($a, $b)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($a, $b)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc nm {net} {
    global mx partner
    if {$mx < 0 && [dict exists $partner $net]} {return [dict get $partner $net]}
    return $net
}

proc name {net layer x y} {
    global mx oy
    set x [expr {$mx * $x}]
    set y [expr {$y + $oy}]
    box values [u [expr {$x - 0.03}]] [u [expr {$y - 0.03}]] [u [expr {$x + 0.03}]] [u [expr {$y + 0.03}]]
    label [nm $net] c $layer
}

proc rawname {net layer x y} {
    global mx oy
    set x [expr {$mx * $x}]
    set y [expr {$y + $oy}]
    box values [u [expr {$x - 0.03}]] [u [expr {$y - 0.03}]] [u [expr {$x + 0.03}]] [u [expr {$y + 0.03}]]
    label $net c $layer
}

# port label on a box, lifted like the drawing
proc tag {net side layer x0 y0 x1 y1} {
    global oy
    box values [u $x0] [u [expr {$y0 + $oy}]] [u $x1] [u [expr {$y1 + $oy}]]
    label $net $side $layer
    port make
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# poly contact, long side vertical (v) or horizontal (h); g keeps the poly vertical and turns
# the li across it, for a contact on a finger between two column contacts
proc pcon {x y {dir v}} {
    lassign [expr {$dir eq "h" ? {0.165 0.135} : {0.135 0.165}}] px py
    lassign [expr {$dir eq "v" ? {0.085 0.165} : {0.165 0.085}}] lx ly
    rect poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    rect locali [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A strip of fingers sharing one diffusion. Along x (dir x) the fingers span y from t0 to t0+w,
# along y they span x. Items alternate column, gate, column: a column is its net, or "-" for an
# uncontacted one between two gates, with an optional width (net:0.45); a gate may carry its own
# device layer and length (g:nmos:1). Returns the centre of each item along the strip.
proc strip {kind dir s0 t0 w l items} {
    set s $s0
    set centres {}
    set k 0
    foreach item $items {
        if {$k % 2} {
            lassign [split $item :] - gkind gl
            if {$gkind eq ""} {set gkind $kind}
            if {$gl eq ""} {set gl $l}
            set diff [expr {[string match p* $gkind] ? "pdiff" : "ndiff"}]
            set s1 [expr {$s + $gl}]
            srect $dir $diff $s $t0 $s1 [expr {$t0 + $w}]
            srect $dir poly $s [expr {$t0 - 0.13}] $s1 [expr {$t0 + $w + 0.13}]
            srect $dir $gkind $s $t0 $s1 [expr {$t0 + $w}]
        } else {
            set diff [expr {[string match p* $kind] ? "pdiff" : "ndiff"}]
            set width 0.29
            regexp {^(.*):([0-9.]+)$} $item -> item width
            set s1 [expr {$s + $width}]
            srect $dir $diff $s $t0 $s1 [expr {$t0 + $w}]
            if {$item ne "-"} {
                srect $dir ${diff}c [expr {$s + 0.06}] [expr {$t0 + 0.06}] [expr {$s1 - 0.06}] [expr {$t0 + $w - 0.06}]
                srect $dir locali [expr {$s + 0.06}] [expr {$t0 - 0.02}] [expr {$s1 - 0.06}] [expr {$t0 + $w + 0.02}]
            }
        }
        lappend centres [expr {($s + $s1) / 2.0}]
        set s $s1
        incr k
    }
    return $centres
}

proc srect {dir layer s0 t0 s1 t1} {
    if {$dir eq "x"} {rect $layer $s0 $t0 $s1 $t1} else {rect $layer $t0 $s0 $t1 $s1}
}

# substrate (p) or well (n) tie
proc tap {kind x0 y0 x1 y1} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    rect $diff $x0 $y0 $x1 $y1
    rect ${diff}cont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.04}] [expr {$x1 - 0.12}] [expr {$y1 - 0.04}]
}

proc lmin {values} {return [tcl::mathfunc::min {*}$values]}
proc lmax {values} {return [tcl::mathfunc::max {*}$values]}

# li to metal 2 (or 3) at a column or bus line: contacts never stack, so each cut steps on by dy
proc stack {x y dy {top 3}} {
    mcon $x $y
    set y1 [expr {$y + $dy}]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y1)}]
    via1 $x $y1
    if {$top < 3} return
    set y2 [expr {$y1 + $dy}]
    rect m2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
    via2 $x $y2
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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



# DRAWING
load slice
cellname filepath slice $outdir
box values 0 0 0 0
set edge 13.6

# gate contact at the end of a finger along x: poly out to a pad at x, li pad
proc gate_end {x y l {from 4.0}} {
    set sign [expr {$x < 0 ? -1 : 1}]
    set h [expr {max($l, 0.27) / 2.0}]
    rect poly [expr {$sign * ($from + 0.1)}] [expr {$y - $l / 2.0}] $x [expr {$y + $l / 2.0}]
    pcon $x $y h
}

# BOTTOM RAIL
tap p [expr {-$edge + 0.1}] 0.05 [expr {$edge - 0.1}] 0.46
rect m1 [expr {-$edge + 0.1}] 0.1 [expr {$edge - 0.1}] 0.41
for {set x -13} {$x <= 13.01} {set x [expr {$x + 1}]} {
    rect viali [expr {$x - 0.085}] 0.17 [expr {$x + 0.085}] 0.34
}
name VSS m1 -6 0.255

# PREAMPLIFIER CORE
# One diffusion, fingers 8 um long across the axis: the tail source's two fingers at the ends,
# a dummy inside each, and the pair as B A A B with two fingers a letter (A for gate_p). The
# pair's gates are taken at the left end for gate_p and at the right end for gate_n. gate_n
# takes the outer fingers, whose pads sit beside the mux wells, and so balances the extra
# wiring that gate_p carries to its working mux gates.
set core [strip nmoslvt y 0.9 -4 8 0.5 {VSS T:nmos:1 ptail:0.45 D ptail B cas_n B ptail A cas_p A ptail
    A cas_p A ptail B cas_n B ptail D ptail:0.45 T:nmos:1 VSS}]
proc at {k} {global core; return [lindex $core $k]}
set pair_a {9 11 13 15}
set pair_b {5 7 17 19}
foreach k $pair_a {gate_end -4.6 [at $k] 0.5}
foreach k $pair_b {gate_end 4.6 [at $k] 0.5}
foreach x {-4.6 4.6} net {gate_p gate_n} {
    rect locali [expr {$x - 0.085}] [at 5] [expr {$x + 0.085}] [at 19]
    name $net locali $x [at 12]
}
foreach k {1 23} {foreach x {-4.6 4.6} {gate_end $x [at $k] 1}}
# dummies tied to the tail node beside them, so that they drop out as shorted devices
foreach k {3 21} end {2 22} {
    foreach x {-4.6 4.6} {
        set side [expr {$x < 0 ? -1 : 1}]
        gate_end $x [at $k] 0.5
        rect locali [expr {$x - 0.085}] [expr {min([at $k], [at $end]) - 0.085}] [expr {$x + 0.085}] [expr {max([at $k], [at $end]) + 0.085}]
        rect locali $x [expr {[at $end] - 0.085}] [expr {$side * 3.9}] [expr {[at $end] + 0.085}]
    }
}
foreach k {2 4 8 12 16 20 22} {mcon 0 [at $k]}
rect m1 -0.115 [at 2] 0.115 [at 22]
name ptail m1 0 [at 12]
foreach x {-3 3} {rect locali [expr {$x - 0.085}] 0.1 [expr {$x + 0.085}] [at 0]}
foreach x {-2 2} {
    mcon $x [at 24]
    rect m1 [expr {$x - 0.115}] 0.1 [expr {$x + 0.115}] [at 24]
}

# tail gates to VBN
stack -4.6 [at 1] 0.35
stack -4.6 [at 23] -0.35
stack 4.6 [at 1] 0.35 2
stack 4.6 [at 23] -0.35 2
foreach y [list [expr {[at 1] + 0.35}] [expr {[at 23] - 0.35}]] {
    rect m2 -4.6 [expr {$y - 0.14}] 4.6 [expr {$y + 0.14}]
}

# CASCODES
# One diffusion a side, mirrored: sources at the ends, the drain between the two fingers. The
# pair's cas_n drains are collected on the left, so that pre_p leaves on the left as the loads
# and the StrongARM expect.
set cas_y [expr {[lindex $core end] + 0.145 + 0.36}]
foreach mx {1 -1} {
    set cc [strip nmoslvt y $cas_y -4.3 4 0.5 {cas_n B pre_p B cas_n}]
    foreach k {1 3} {gate_end -4.9 [lindex $cc $k] 0.5 4.3}
    rect locali -4.985 [lindex $cc 1] -4.815 [lindex $cc 3]
    stack -4.9 [lindex $cc 1] 0.35 2
    foreach k {0 4} {mcon -3.6 [lindex $cc $k]}
    mcon -1.1 [lindex $cc 2]
}
set mx 1
set vcas_y [expr {[lindex $cc 1] + 0.35}]
rect m2 -5.04 [expr {$vcas_y - 0.14}] 5.04 [expr {$vcas_y + 0.14}]
via2 -3.0 $vcas_y

# cascode sources to the pair's drains
foreach k {6 18} {mcon -3.6 [at $k]}
foreach k {10 14} {mcon 3.6 [at $k]}
rect m1 -3.715 [at 6] -3.485 [lindex $cc 4]
rect m1 3.485 [at 6] 3.715 [lindex $cc 4]
name cas_n m1 -3.6 [at 12]
name cas_p m1 3.6 [at 12]

# MODE LOGIC
# Above the left mux gates, pfets in the mux well and nfets above them, inputs joined on metal 2
# above the row. The four enables drop on metal 1 to the mux gate contacts.
set mp_y 6.75
set mpad_y 8.05
set mn_y 8.5

# A gate pad at height y, reached along the row from the gate's edge at g
proc row_pad {x g side y} {
    if {$side < 0} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$g + 0.075}] [expr {$y + 0.165}]
    } else {
        rect poly [expr {$g - 0.075}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    }
    pcon $x $y
}
proc mode_pad {x g side} {global mpad_y; row_pad $x $g $side $mpad_y}

# inverter, output on the left when flipped
proc mode_inv {x0 in out {flip 0}} {
    global mp_y mpad_y mn_y
    if {$flip} {
        strip pmos x $x0 $mp_y 0.84 0.15 [list $out $in VDD]
        strip nmos x $x0 $mn_y 0.42 0.15 [list $out $in VSS]
        mode_pad [expr {$x0 + 0.585}] [expr {$x0 + 0.365}] 1
        set xo 0.145
        set xs 0.585
    } else {
        strip pmos x $x0 $mp_y 0.84 0.15 [list VDD $in $out]
        strip nmos x $x0 $mn_y 0.42 0.15 [list VSS $in $out]
        mode_pad [expr {$x0 + 0.165}] [expr {$x0 + 0.365}] -1
        set xo 0.585
        set xs 0.145
    }
    rect poly [expr {$x0 + 0.29}] [expr {$mp_y + 0.84}] [expr {$x0 + 0.44}] $mn_y
    rect locali [expr {$x0 + $xo - 0.085}] [expr {$mp_y + 0.74}] [expr {$x0 + $xo + 0.085}] [expr {$mn_y + 0.1}]
    rect locali [expr {$x0 + $xs - 0.085}] 6.2 [expr {$x0 + $xs + 0.085}] $mp_y
    rect locali [expr {$x0 + $xs - 0.085}] [expr {$mn_y + 0.42}] [expr {$x0 + $xs + 0.085}] 9.4
    rawname $out locali [expr {$x0 + $xo}] $mpad_y
}

proc mode_nor {x0 a b out mid} {
    global mp_y mpad_y mn_y
    strip pmos x $x0 $mp_y 0.84 0.15 [list VDD $a -:0.29 $b $out]
    strip nmos x $x0 $mn_y 0.42 0.15 [list VSS $a $out $b VSS]
    rect poly [expr {$x0 + 0.29}] [expr {$mp_y + 0.84}] [expr {$x0 + 0.44}] $mn_y
    rect poly [expr {$x0 + 0.73}] [expr {$mp_y + 0.84}] [expr {$x0 + 0.88}] $mn_y
    mode_pad [expr {$x0 + 0.165}] [expr {$x0 + 0.365}] -1
    mode_pad [expr {$x0 + 1.005}] [expr {$x0 + 0.805}] 1
    rect locali [expr {$x0 + 0.06}] 6.2 [expr {$x0 + 0.23}] $mp_y
    foreach x {0.145 1.025} {rect locali [expr {$x0 + $x - 0.085}] [expr {$mn_y + 0.42}] [expr {$x0 + $x + 0.085}] 9.4}
    # output from the nfet middle to the pfet end on metal 1, between the two pads
    mcon [expr {$x0 + 0.585}] [expr {$mn_y + 0.21}]
    mcon [expr {$x0 + 1.025}] 7.2
    rect m1 [expr {$x0 + 0.47}] 7.085 [expr {$x0 + 1.14}] 7.315
    rect m1 [expr {$x0 + 0.47}] 7.085 [expr {$x0 + 0.7}] [expr {$mn_y + 0.21}]
    rawname $mid pdiff [expr {$x0 + 0.585}] [expr {$mp_y + 0.4}]
    rawname $out locali [expr {$x0 + 0.585}] [expr {$mn_y + 0.21}]
}

rect locali -12.895 6.0 -12.2 6.3
rect nwell -13.575 6.5 -7.56 7.77
tap p -13.5 9.25 -6.9 9.66
mode_inv -13.395 en_vin en_vin_b 1
mode_inv -12.395 en_cal en_cal_b
mode_nor -11.35 CAL en_cal en_vin vin_nor_x
mode_nor -9.91 cal_b en_vin en_cal cal_nor_x
mode_inv -8.47 CAL cal_b

# enables down to the mux gates: output, jog, lane, gate contact
foreach out {-13.25 -11.81 -10.325 -8.885} lane {-13.25 -12.65 -10.55 -9.95} bottom {4.495 5.135 1.805 1.365} \
    from {6.9 6.9 7.2 7.2} jog {6.55 6.55 6.55 7.0} {
    if {$from < 7} {mcon $out $from}
    rect m1 [expr {$out - 0.115}] $jog [expr {$out + 0.115}] $from
    rect m1 [expr {min($out, $lane) - 0.115}] [expr {$jog - 0.115}] [expr {max($out, $lane) + 0.115}] [expr {$jog + 0.115}]
    rect m1 [expr {$lane - 0.115}] $bottom [expr {$lane + 0.115}] $jog
    mcon $lane $bottom
}

# inputs and outputs joined on metal 2 tracks above the row; outputs leave from the nfet drains
set outputs {-10.765 -9.325 -7.885}
foreach {net y pins} {
    CAL 10.1 {-11.185 -8.305}
    cal_b 10.55 {-9.745 -7.885}
    en_vin 11.0 {-12.81 -10.765 -8.905}
    en_cal 11.45 {-12.23 -10.345 -9.325}
} {
    set xs $pins
    if {$net eq "CAL"} {lappend xs -11.95}
    rect m2 [expr {[lmin $xs] - 0.13}] [expr {$y - 0.14}] [expr {[lmax $xs] + 0.13}] [expr {$y + 0.14}]
    foreach x $pins {
        set from [expr {$x in $outputs ? $mn_y + 0.21 : $mpad_y}]
        if {$x ni {-10.765 -9.325}} {mcon $x $from}
        rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
        via1 $x $y
    }
}
via2 -11.95 10.1

# VSS of the row, up the outer edge to the upper half's tap row
mcon -13.35 9.455

# LOADS
# Six bars of 20 um across the slice, dummies outside, the two loads A B A B, two bars a load. The
# pre_n load is the pre_p load turned about the block's centre, so both see the same wiring.
set load_y [expr {[lindex $cc 4] + 0.145 + 0.42 + 5.63}]
set pitch 1.89
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 20
dict set params nx 6
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 loads {*}$params
select cell loads
rotate 90
select cell loads
lassign [box values] bx0 by0 bx1 by1
move to [expr {-($bx1 - $bx0) / 2}] [expr {[u $load_y] - ($by1 - $by0) / 2}]
select clear
set bars {}
foreach k {0 1 2 3 4 5} {lappend bars [expr {$load_y + ($k - 2.5) * $pitch}]}
proc bar {k} {global bars; return [lindex $bars $k]}

# dummies and the supply ends, metal 2 down each side
foreach x {-11.6 11.6} heads {{0 1 5} {0 4 5}} {
    foreach k $heads {via1 $x [bar $k]}
    rect m2 [expr {$x - 0.14}] [bar 0] [expr {$x + 0.14}] [bar 5]
}
# the pre_p load (bars 1 and 3) joined at the right, the pre_n load (2 and 4) at the left
foreach x {10.6 -10.6} ks {{1 3} {2 4}} {
    foreach k $ks {via1 $x [bar $k]}
    rect m2 [expr {$x - 0.14}] [bar [lindex $ks 0]] [expr {$x + 0.14}] [bar [lindex $ks 1]]
}
# outputs along their own bars to the lines in the middle
rect m1 -10.1 [expr {[bar 3] - 0.115}] -0.985 [expr {[bar 3] + 0.115}]
rect m1 0.985 [expr {[bar 2] - 0.115}] 10.1 [expr {[bar 2] + 0.115}]
name pre_p m1 -1.1 [bar 3]
name pre_n m1 1.1 [bar 2]

# MUX
# Drawn for the left half and mirrored. On the right the calibration gate is the always-on tap
# gate and the VIN gate the one that never turns on; their gates go to the supplies.
proc sn {net} {
    global mx
    if {$mx < 0} {
        switch -- $net {
            en_cal {return VDD}
            en_vin {return VSS}
            en_cal_b {return VSS}
            en_vin_b {return VDD}
        }
    }
    return [nm $net]
}
foreach mx {1 -1} {
    set ns [strip nmoslvt y 1.0 -9.5 3 0.15 {VTAP cal gate_p vin VIN}]
    gate_end -9.95 [lindex $ns 1] 0.15 9.5
    gate_end -10.55 [lindex $ns 3] 0.15 9.5
    set ps [strip pmoslvt y 2.75 -12.2 7 0.35 {VTAP cal gate_p vin VIN vin gate_p cal VTAP}]
    foreach k {1 7} {gate_end -12.65 [lindex $ps $k] 0.35 12.2}
    foreach k {3 5} {gate_end -13.25 [lindex $ps $k] 0.35 12.2}
    rect locali -12.735 [lindex $ps 1] -12.565 [lindex $ps 7]
    rect locali -13.335 [lindex $ps 3] -13.165 [lindex $ps 5]
    name [sn en_cal_b] locali -12.65 [lindex $ps 1]
    name [sn en_vin_b] locali -13.25 [lindex $ps 3]
    name [sn en_cal] locali -9.95 [lindex $ns 1]
    name [sn en_vin] locali -10.55 [lindex $ns 3]
    rect nwell -12.6 2.55 -4.9 6.6
    tap n -12.4 5.95 -6.5 6.36
    foreach x {-7.66 -7.3} {mcon $x 6.155}
    rect m1 -7.8 6.01 -7.18 6.3

    # VTAP, VIN and gate_p columns
    foreach y [list [lindex $ns 0] [lindex $ps 0] [lindex $ps 8]] {mcon -8.2 $y}
    rect m1 -8.315 [lindex $ns 0] -8.085 [lindex $ps 8]
    foreach y [list [lindex $ns 4] [lindex $ps 4]] {mcon -7.5 $y}
    rect m1 -7.615 [lindex $ns 4] -7.385 [lindex $ps 4]
    foreach y [list [lindex $ns 2] [lindex $ps 2] [lindex $ps 6]] {mcon -6.8 $y}
    rect m1 -6.915 [lindex $ns 2] -6.685 [at 12]
    rect m1 -6.915 [expr {[at 12] - 0.115}] -4.6 [expr {[at 12] + 0.115}]
    mcon -4.6 [at 12]
    via1 -8.2 4.5
    # the right-hand VIN gate is the off gate on gate_n, which goes to VTAP
    if {$mx > 0} {
        via1 -7.5 3.0
    } else {
        rect m1 -7.615 [lindex $ps 4] -7.385 4.5
        via1 -7.5 4.5
    }
    via1 -7.3 6.155
}
set mx 1
rect m2 -13.6 4.36 8.33 4.64
rect m2 -12.9 2.86 -7.37 3.14
via2 -12.7 3.0
rect m2 -7.43 6.015 13.39 6.295

# right gates to the supplies
foreach x {9.95 13.25} y0 {1.365 3.855} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] 6.155
    mcon $x $y0
    via1 $x 6.155
}
foreach x {10.55 12.65} y0 {1.805 3.215} {
    rect m1 [expr {$x - 0.115}] 0.1 [expr {$x + 0.115}] $y0
    mcon $x $y0
}
box values [u -13.6] [u 4.36] [u -13.3] [u 4.64]
label VTAP w m2
port make

# SUPPLY LINKS
# VSS rail and mux well ties to their columns, the loads' VDD ends joined above the loads
via1 2.55 0.255
rect m2 2.42 0.095 3.14 0.415
via2 3.0 0.255
via2 -1.4 6.155
set vdd_link [expr {[bar 5] + 0.445}]
foreach x {-11.6 11.6} {rect m2 [expr {$x - 0.14}] [bar 5] [expr {$x + 0.14}] [expr {$vdd_link + 0.14}]}
rect m2 -11.74 [expr {$vdd_link - 0.14}] 11.74 [expr {$vdd_link + 0.14}]
via2 -1.4 $vdd_link

# outputs of the loads, from the cascode drains up to the StrongARM pair, clear of its tail straps
foreach mx {1 -1} {
    rect m1 -1.215 [lindex $cc 2] -0.985 [bar 5]
    rect m1 -1.215 [bar 5] -0.985 [expr {[bar 5] + 0.86}]
    rect m1 -1.715 [expr {[bar 5] + 0.63}] -0.985 [expr {[bar 5] + 0.86}]
}
set mx 1

# UPPER HALF
# Drawn in its own coordinates, which put the substrate tie just clear of the loads, and lifted
# with them.
set oy [expr {$load_y - 19.13}]

# STRONGARM TAIL
# The source's two fingers and the switch, 8 um across the axis, in one diffusion above the
# substrate tie, which is the VSS rail of the upper half: tail_switch at both ends of the
# source, VSS between its fingers, and the switch next to the tail node.
foreach {x0 x1} {-13.5 -4.4 -4 4 4.4 13.5} {tap p $x0 25.05 $x1 25.46}
rect locali -4.6 25.09 4.6 25.42
set sa [strip nmos y 25.73 -4 8 0.15 {ts VBS VSS VBS ts CK tail}]
set sa_top [expr {25.73 + 4 * 0.29 + 3 * 0.15}]
foreach x {-3.0 3.0} {
    mcon $x 25.25
    mcon $x [lindex $sa 2]
    rect m1 [expr {$x - 0.115}] 25.25 [expr {$x + 0.115}] [lindex $sa 2]
}
stack 3.0 25.25 0.35
foreach x {-2.2 2.2} {
    foreach k {0 4} {mcon $x [lindex $sa $k]}
    rect m1 [expr {$x - 0.115}] [lindex $sa 0] [expr {$x + 0.115}] [lindex $sa 4]
}
gate_end -4.6 [lindex $sa 5] 0.15
# the clock line drops below the Q and QB crossings
stack -4.6 [lindex $sa 5] -1.3 2
set ck_y [expr {[lindex $sa 5] - 1.3}]
# carried on past the axis, so that it crosses pre_n as it crosses pre_p
rect m2 -4.74 [expr {$ck_y - 0.14}] 2.3 [expr {$ck_y + 0.14}]
via2 0 $ck_y
# both source gates on one contact between them
rect poly 4.1 [expr {[lindex $sa 1] - 0.075}] 4.765 [expr {[lindex $sa 3] + 0.075}]
pcon 4.6 [lindex $sa 2] h
stack 4.6 [lindex $sa 2] -0.35
name tail_switch locali 2.6 [lindex $sa 4]
name tail locali 2 [lindex $sa 6]

# STRONGARM PAIR
# Fingers 3 um along the axis, A A B B about the middle tail column; gates taken below, tails
# joined above the gates and down to the source on metal 1.
set bar_y [expr {$sa_top + 0.28}]
set pair_y [expr {$bar_y + 0.3}]
set pair_top [expr {$pair_y + 3}]
strip nmoslvt x -1.325 $pair_y 3 0.3 {tail A int_p A tail B int_n B tail}
foreach mx {1 -1} {
    rect poly -1.765 [expr {$bar_y - 0.075}] -0.17 [expr {$pair_y - 0.12}]
    pcon -1.6 $bar_y h
    mcon -1.6 $bar_y
    rect m1 -1.715 24.485 -1.485 $bar_y
    # drains joined above the pair and up to the latch source
    rect locali -0.675 $pair_top -0.505 [expr {$pair_top + 0.37}]
    rect locali -1.265 [expr {$pair_top + 0.2}] -0.505 [expr {$pair_top + 0.37}]
    rect locali -1.265 [expr {$pair_top + 0.2}] -1.095 [expr {$pair_top + 1.0}]
    name int_p locali -0.59 [expr {$pair_y + 1.5}]
}
set mx 1
set tail_y [expr {$pair_y + 0.4}]
foreach x {-1.18 0 1.18} {mcon $x $tail_y}
rect m1 -1.295 [expr {$tail_y - 0.115}] 1.295 [expr {$tail_y + 0.115}]
foreach x {-1.18 0 1.18} {
    mcon $x [lindex $sa 6]
    rect m1 [expr {$x - 0.115}] [lindex $sa 6] [expr {$x + 0.115}] $tail_y
}

# LATCH AND RESETS
# The nfets sit on the pair's axis, each under its pfet on one gate line. The pfets and the
# four resets form one diffusion: each integrating node's reset on the outside, the two latch
# resets on the axis around a shared VDD column. The reset gates are contacted above the row.
set latch_y [expr {$pair_top + 0.9}]
set platch_y [expr {$latch_y + 2.8}]
set gap_y [expr {$latch_y + 2.3}]
set ckc_y [expr {$platch_y + 2.35}]
set ckl_y [expr {$platch_y + 1.7}]
strip pmos x -0.735 $platch_y 2 0.3 {latch_p CK VDD CK latch_n}
rect poly -0.445 [expr {$platch_y + 2.13}] 0.445 [expr {$platch_y + 2.28}]
pcon 0 $ckc_y h
foreach x {-1.18 0 1.18} {mcon $x [expr {$platch_y + 0.5}]}
rect m1 -1.295 [expr {$platch_y + 0.385}] 1.295 [expr {$platch_y + 0.615}]
name VDD m1 -1.2 [expr {$platch_y + 0.5}]
foreach mx {1 -1} {
    strip pmos x -1.915 $platch_y 2 0.3 [list [nm int_p] CK VDD [nm latch_n] [nm latch_p]]
    strip nmoslvt x -1.325 $latch_y 2 0.3 [list [nm int_p] [nm latch_n] [nm latch_p]]
    rect poly -1.035 [expr {$latch_y + 2.13}] -0.735 [expr {$platch_y - 0.13}]
    rect poly -1.35 [expr {$gap_y - 0.135}] -0.735 [expr {$gap_y + 0.135}]
    pcon -1.185 $gap_y h
    rect locali -0.675 [expr {$latch_y + 1.98}] -0.505 [expr {$platch_y + 0.02}]
    name latch_p locali -0.59 [expr {$latch_y + 1}]
    set y [expr {$mx > 0 ? $gap_y + 0.22 : $gap_y - 0.22}]
    mcon -0.59 $y
    rect m1 -0.705 [expr {$y - 0.115}] 1.3 [expr {$y + 0.115}]
    rect m1 1.07 [expr {min($y, $gap_y) - 0.115}] 1.3 [expr {max($y, $gap_y) + 0.115}]
    mcon 1.185 $gap_y

    # reset of the integrating node, which also takes the ballast from above
    set ballast_y [expr {$platch_y + 0.5}]
    mcon -1.77 $ballast_y
    rect m1 -1.885 30.6 -1.655 $ballast_y
    rect poly -1.625 [expr {$platch_y + 2}] -1.325 $ckc_y
    pcon -1.475 $ckc_y
    mcon -1.475 $ckc_y
    rect m1 -1.59 $ckl_y -1.36 $ckc_y
    via1 -1.475 $ckl_y

    # int_p from the switch rows onto the pair's drain, and the latch output out to its SR gate
    mcon -0.59 30.6
    set exit_y 31.32    ;# under the VDD line of the switch wells
    mcon -0.59 [expr {$latch_y + 0.3}]
    rect m1 -0.705 $exit_y -0.475 [expr {$latch_y + 0.3}]
    via1 -0.59 $exit_y
}
set mx 1
rect m2 -1.605 [expr {$ckl_y - 0.14}] 1.605 [expr {$ckl_y + 0.14}]
mcon 0 $ckc_y
rect m1 -0.565 [expr {$ckl_y - 0.16}] 0.565 [expr {$ckc_y + 0.145}]
foreach x {-0.45 0.45} {via1 $x $ckl_y}
via2 0 $ckl_y
via1 -1.0 [expr {$platch_y + 0.5}]
rect m2 -1.54 [expr {$platch_y + 0.34}] -0.87 [expr {$platch_y + 0.66}]
via2 -1.4 [expr {$platch_y + 0.5}]
rect nwell -2.4 [expr {$platch_y - 0.18}] 2.4 [expr {$platch_y + 2.18}]
set top [expr {$platch_y + 2.65 + $oy}]

# LOGIC ROW
# Beside the tail and the pair: the trim inverters under their switches and the SR gate.
# nfets on the tap row, pfets above, every input pad at pad_y between them.
set ln_y 25.75
set pad_y 27.29
set lp_y 27.65
set vdd_y 29.155

proc gate_pad {x g side} {global pad_y; row_pad $x $g $side $pad_y}

proc supply_li {x top bottom} {
    rect locali [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
}

proc inverter {x0 in out wn wp} {
    global ln_y lp_y pad_y vdd_y
    strip nmos x $x0 $ln_y $wn 0.15 [list VSS $in $out]
    strip pmos x $x0 $lp_y $wp 0.15 [list VDD $in $out]
    rect poly [expr {$x0 + 0.29}] [expr {$ln_y + $wn}] [expr {$x0 + 0.44}] $lp_y
    gate_pad [expr {$x0 + 0.165}] [expr {$x0 + 0.365}] -1
    rect locali [expr {$x0 + 0.5}] [expr {$ln_y + $wn - 0.1}] [expr {$x0 + 0.67}] [expr {$lp_y + 0.1}]
    supply_li [expr {$x0 + 0.145}] $ln_y 25.3
    supply_li [expr {$x0 + 0.145}] [expr {$vdd_y + 0.085}] [expr {$lp_y + $wp}]
    rawname $out locali [expr {$x0 + 0.585}] $pad_y
}

proc nand {x0 a b out mid wn wp} {
    global ln_y lp_y pad_y vdd_y
    strip nmos x $x0 $ln_y $wn 0.15 [list $out $a -:0.29 $b VSS]
    strip pmos x $x0 $lp_y $wp 0.15 [list VDD $a $out $b VDD]
    rect poly [expr {$x0 + 0.29}] [expr {$ln_y + $wn}] [expr {$x0 + 0.44}] $lp_y
    rect poly [expr {$x0 + 0.73}] [expr {$ln_y + $wn}] [expr {$x0 + 0.88}] $lp_y
    gate_pad [expr {$x0 + 0.165}] [expr {$x0 + 0.365}] -1
    gate_pad [expr {$x0 + 1.005}] [expr {$x0 + 0.805}] 1
    set top [expr {$ln_y + $wn}]
    rect locali [expr {$x0 + 0.06}] [expr {$top - 0.1}] [expr {$x0 + 0.67}] [expr {$top + 0.19}]
    rect locali [expr {$x0 + 0.5}] [expr {$top - 0.1}] [expr {$x0 + 0.67}] [expr {$lp_y + 0.1}]
    supply_li [expr {$x0 + 1.025}] $ln_y 25.3
    supply_li [expr {$x0 + 0.145}] [expr {$vdd_y + 0.085}] [expr {$lp_y + $wp}]
    supply_li [expr {$x0 + 1.025}] [expr {$vdd_y + 0.085}] [expr {$lp_y + $wp}]
    rawname $out locali [expr {$x0 + 0.585}] $pad_y
    rawname $mid ndiff [expr {$x0 + 0.585}] [expr {$ln_y + 0.1}]
}

# TRIM BANK ROWS
# The four bits' switches share one nfet and one pfet diffusion, bit 0 at the outer end, each
# bit a strip of 2^k fingers alternating int_p (P) and its trim node (t). A dummy shorted to
# int_p parts the strips and ends the row inside. Bit 0 is turned round, so its trim node ends
# the row outside with no dummy: even a dummy held off there added 0.28 fF of overlap to the
# 1-unit node and raised the first trim step by 0.3 mV. Each bit's inverter sits under the
# finger that takes its gate contacts.
set nb_y 29.66
set sn_y 29.95
set p_y 30.6
set dum_y 30.885
set t_y 31.1
set sp_y 31.4
set pb_y 32.15
set cv_y 32.7
set cap_y 33.0
set cb_y 33.8
set bv_y 34.3
set bal_y 34.6
set bb_y 35.4
set nand_x -6.3
set trim_x -12.29
set tp_y {25.85 26.3 26.75 27.2}

# row items and the bit of each
set row {t g P}
set owner_of {0 0 0}
foreach k {1 2 3} {
    lappend row D P
    lappend owner_of - $k
    for {set j 0} {$j < (1 << $k)} {incr j} {
        lappend row g [expr {$j % 2 ? "P" : "t"}]
        lappend owner_of $k $k
    }
}
lappend row D P
lappend owner_of - -

foreach mx {1 -1} {
    set rc [strip nmos x $trim_x $sn_y 0.42 0.15 $row]
    strip pmos x $trim_x $sp_y 0.42 0.15 $row
    set gates [dict create]
    set ts [dict create]
    foreach item $row owner $owner_of c $rc {
        switch -- $item {
            g {dict lappend gates $owner $c}
            t {dict lappend ts $owner $c}
        }
        if {$item in {P t}} {
            rect locali [expr {$c - 0.085}] [expr {$sn_y + 0.4}] [expr {$c + 0.085}] [expr {$sp_y + 0.02}]
            mcon $c [expr {$item eq "P" ? $p_y : $t_y}]
        }
    }

    # shorted dummies: one gate through both rows, contacted between them onto the int_p columns
    foreach item $row c $rc {
        if {$item ne "D"} continue
        rect poly [expr {$c - 0.075}] [expr {$sn_y + 0.42}] [expr {$c + 0.075}] $sp_y
        pcon $c $dum_y g
        rect locali [expr {$c - 0.305}] [expr {$dum_y - 0.085}] [expr {$c + 0.305}] [expr {$dum_y + 0.085}]
    }

    # pick: the finger under which the inverter sits, which keeps the inverters apart
    foreach k {0 1 2 3} ty $tp_y cx {-12.075 -11.195 -9.875 -6.795} pick {0 1 1 0} {
        set gs [dict get $gates $k]
        set g0 [lindex $gs 0]
        set g1 [lindex $gs end]
        set gx [lindex $gs $pick]
        set x0 [expr {$gx - 0.165}]
        inverter $x0 [nm TP$k] [nm trim_p${k}_b] 0.42 0.42

        # nfet gates on TPk from the port
        rect poly [expr {$g0 - 0.075}] [expr {$nb_y - 0.075}] [expr {$g1 + 0.075}] [expr {$nb_y + 0.075}]
        foreach g $gs {rect poly [expr {$g - 0.075}] [expr {$nb_y - 0.075}] [expr {$g + 0.075}] $sn_y}
        pcon $gx $nb_y g
        mcon $gx $nb_y
        mcon $gx $pad_y
        rect m1 [expr {$gx - 0.115}] $ty [expr {$gx + 0.115}] $nb_y
        via1 $gx $ty
        rect m2 -13.6 [expr {$ty - 0.14}] $gx [expr {$ty + 0.14}]
        if {$mx > 0} {
            tag TP$k w m2 -13.6 [expr {$ty - 0.14}] -13.3 [expr {$ty + 0.14}]
        } else {
            tag TN$k e m2 13.3 [expr {$ty - 0.14}] 13.6 [expr {$ty + 0.14}]
        }

        # pfet gates on the inverter's output, metal 2 straight up
        set out [expr {$x0 + 0.585}]
        rect poly [expr {$g0 - 0.075}] [expr {$pb_y - 0.075}] [expr {$g1 + 0.075}] [expr {$pb_y + 0.075}]
        foreach g $gs {rect poly [expr {$g - 0.075}] [expr {$sp_y + 0.42}] [expr {$g + 0.075}] [expr {$pb_y + 0.075}]}
        pcon $gx $pb_y g
        rect locali [expr {$gx - 0.165}] [expr {$pb_y - 0.085}] [expr {$out + 0.085}] [expr {$pb_y + 0.085}]
        mcon $out $pb_y
        rect m1 [expr {$out - 0.115}] 31.75 [expr {$out + 0.115}] $pb_y
        via1 $out 31.75
        mcon $out 27.9
        rect m1 [expr {$out - 0.115}] 27.9 [expr {$out + 0.115}] 28.35
        via1 $out 28.35
        rect m2 [expr {$out - 0.14}] 28.35 [expr {$out + 0.14}] 31.75

        # trim node: the bit's columns joined, and up to its capacitor gates from a column clear
        # of the pfet gate drop
        set tcs [dict get $ts $k]
        if {[llength $tcs] > 1} {
            rect m1 [lindex $tcs 0] [expr {$t_y - 0.115}] [lindex $tcs end] [expr {$t_y + 0.115}]
        }
        foreach tx $tcs {if {abs($tx - $out) > 0.5} break}
        rect m1 [expr {$tx - 0.115}] $t_y [expr {$tx + 0.115}] $cv_y
        rect m1 [expr {min($tx, $cx) - 0.115}] [expr {$cv_y - 0.115}] [expr {max($tx, $cx) + 0.115}] [expr {$cv_y + 0.115}]
        rect m1 [expr {$cx - 0.115}] $cv_y [expr {$cx + 0.115}] $cb_y
        pcon $cx $cb_y
        mcon $cx $cb_y
        name trim_p$k m1 $tx $t_y
    }
    # int_p along the switch rows to the reset
    rect m1 [expr {[lindex $rc 2] - 0.115}] [expr {$p_y - 0.115}] -0.475 [expr {$p_y + 0.115}]
    name int_p m1 -3 $p_y

    # switch wells, joined to the latch's well
    rect nwell -13.38 [expr {$sp_y - 0.18}] -2.3 32.4
    rect nwell -3.4 [expr {$sp_y - 0.18}] -2.3 [expr {$platch_y + 2.18}]

    # SR gate
    nand $nand_x [nm QB] [nm latch_p] [nm Q] [nm sr_q_x] 1 1

    # latch output down to it
    rect m2 -5.435 [expr {$exit_y - 0.14}] -0.515 [expr {$exit_y + 0.14}]
    rect m2 -5.435 27.75 -5.155 [expr {$exit_y + 0.14}]
    via1 -5.295 27.75
    mcon -5.295 $pad_y
    rect m1 -5.41 $pad_y -5.18 27.75

    # logic rails
    tap n -12.5 [expr {$vdd_y - 0.205}] -4.4 [expr {$vdd_y + 0.205}]    ;# clear of the switch rows' tie contact
    rect nwell -13.48 [expr {$lp_y - 0.18}] -4.62 [expr {$vdd_y + 0.385}]
    rect nwell -13.48 27.9 -4.22 [expr {$vdd_y + 0.385}]
    mcon -4.6 $vdd_y
    via1 -4.6 [expr {$vdd_y + 0.35}]
    rect m1 -4.715 $vdd_y -4.485 [expr {$vdd_y + 0.35}]

    # CAPACITOR STRIP
    # Dummy, bits 0 to 3, dummy; gates contacted above, VSS below.
    set items {VSS:0.3 D}
    foreach bit {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3 D} {lappend items VSS $bit}
    lappend items VSS
    set cc [strip nmos x -12.89 $cap_y 0.42 0.15 $items]
    set groups [dict create]
    set columns {}
    foreach item $items c $cc {
        if {[string match VSS* $item]} {
            rect locali [expr {$c - 0.085}] $cv_y [expr {$c + 0.085}] [expr {$cap_y + 0.02}]
            lappend columns $c
        } else {
            dict lappend groups $item $c
        }
    }
    set strip_end [lindex $cc end]
    rect locali -13.465 [expr {$cv_y - 0.085}] [expr {$strip_end + 0.085}] [expr {$cv_y + 0.085}]
    foreach g [dict get $groups D] {
        rect poly [expr {$g - 0.075}] $cv_y [expr {$g + 0.075}] $cap_y
        pcon $g $cv_y
        rect locali [expr {$g - 0.305}] [expr {$cv_y - 0.165}] [expr {$g + 0.305}] $cap_y
    }
    foreach bit {0 1 2 3} {
        set gs [dict get $groups $bit]
        rect poly [expr {[lmin $gs] - 0.075}] [expr {$cb_y - 0.075}] [expr {[lmax $gs] + 0.075}] [expr {$cb_y + 0.075}]
        foreach g $gs {rect poly [expr {$g - 0.075}] [expr {$cap_y + 0.42}] [expr {$g + 0.075}] $cb_y}
    }

    # BALLAST STRIP
    # Nine units between dummies above the inner end of the capacitor strip; VSS below, taken
    # down to the capacitor strip's last three VSS columns, gates contacted above.
    set items {VSS D}
    foreach k {1 2 3 4 5 6 7 8 9} {lappend items VSS B}
    lappend items VSS D VSS
    set bc [strip nmos x -8.92 $bal_y 0.42 0.15 $items]
    set ballast {}
    foreach item $items c $bc {
        switch -- $item {
            VSS {rect locali [expr {$c - 0.085}] $bv_y [expr {$c + 0.085}] [expr {$bal_y + 0.02}]}
            D {
                rect poly [expr {$c - 0.075}] $bv_y [expr {$c + 0.075}] $bal_y
                pcon $c $bv_y
                rect locali [expr {$c - 0.305}] [expr {$bv_y - 0.165}] [expr {$c + 0.305}] $bal_y
            }
            B {
                lappend ballast $c
                rect poly [expr {$c - 0.075}] [expr {$bal_y + 0.42}] [expr {$c + 0.075}] $bb_y
            }
        }
    }
    rect locali [expr {[lindex $bc 0] - 0.085}] [expr {$bv_y - 0.085}] [expr {[lindex $bc end] + 0.085}] [expr {$bv_y + 0.085}]
    foreach c [lrange $columns end-2 end] {
        rect locali [expr {$c - 0.085}] [expr {$cap_y + 0.4}] [expr {$c + 0.085}] $bv_y
    }
    rect poly [expr {[lmin $ballast] - 0.075}] [expr {$bb_y - 0.075}] [expr {[lmax $ballast] + 0.075}] [expr {$bb_y + 0.075}]

    # ballast gates to the integrating node at the reset's column
    set bx [lindex $ballast end]
    pcon $bx $bb_y
    mcon $bx $bb_y
    rect m1 [expr {$bx - 0.115}] $ballast_y [expr {$bx + 0.115}] $bb_y
    rect m1 [expr {$bx - 0.115}] [expr {$ballast_y - 0.115}] -1.655 [expr {$ballast_y + 0.115}]
    name int_p m1 -3 $ballast_y

    # VSS of the strip and the logic, down the outer edge to the tap row. A tie butts the
    # strip's outer end, because the switch wells keep the tap row out of reach.
    tap p -13.35 $cap_y -12.89 [expr {$cap_y + 0.42}]
    rect locali -13.22 $cv_y -13.0 [expr {$cap_y + 0.1}]
    foreach y [list 25.25 $cv_y] {mcon -13.35 $y}
    rect m1 -13.465 [expr {9.455 - $oy}] -13.235 $cv_y
}
set mx 1

# Q AND QB
# Each SR gate's output crosses to the other gate's input on metal 2, under the pair's gates.
set qy 26.8
set qby 27.25
mcon -5.715 27.45
rect m1 -5.83 $qy -5.6 27.45
via1 -5.715 $qy
rect m2 -5.845 [expr {$qy - 0.14}] 6.685 [expr {$qy + 0.14}]
via1 6.555 $qy
rect m1 6.44 $qy 6.67 $pad_y
rect m1 6.02 [expr {$pad_y - 0.115}] 6.67 [expr {$pad_y + 0.115}]
mcon 6.135 $pad_y
tag Q c m2 -4.5 [expr {$qy - 0.14}] -4.2 [expr {$qy + 0.14}]
mcon 5.715 27.45
rect m1 5.6 $qby 5.83 27.45
via1 5.715 $qby
rect m2 -6.685 [expr {$qby - 0.14}] 5.845 [expr {$qby + 0.14}]
via1 -6.555 $qby
rect m1 -6.67 $qby -6.44 $pad_y
rect m1 -6.67 [expr {$pad_y - 0.115}] -6.02 [expr {$pad_y + 0.115}]
mcon -6.135 $pad_y
tag QB c m2 4.2 [expr {$qby - 0.14}] 4.5 [expr {$qby + 0.14}]

# VDD
# Logic rails and the switch wells to the VDD column
rect m2 -4.73 [expr {$vdd_y + 0.21}] 4.73 [expr {$vdd_y + 0.49}]
via2 -1.4 [expr {$vdd_y + 0.35}]
foreach mx {1 -1} {
    tap n -3.35 31.4 -2.75 31.81
    mcon -3.05 31.6
    rect m1 -3.165 31.6 -2.935 31.95
    via1 -3.05 31.95
}
set mx 1
rect m2 -3.18 31.81 3.18 32.09
via2 -1.4 31.95

# VDD line opposite the VDD column
foreach y [list [expr {$vdd_y + 0.35}] 31.95 [expr {$platch_y + 0.5}]] {via2 1.4 $y}
via1 1.0 [expr {$platch_y + 0.5}]
rect m2 0.87 [expr {$platch_y + 0.34}] 1.54 [expr {$platch_y + 0.66}]
set oy 0

# COLUMNS
foreach net $column_ports x $column_x {
    rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] $top
    box values [u [expr {$x - 0.19}]] 0 [u [expr {$x + 0.19}]] [u 0.38]
    label $net s m3
    port make
}

# MIRROR LINES
# The column set is one-sided, so lines of the same metal 3 stand opposite VDD, CAL and VIN
# to give each twin net the same coupling. The one at 1.4 is VDD, the outer two are VSS.
foreach x {1.4 11.95 12.7} {rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] $top}
foreach y [list 6.155 $vdd_link] {via2 1.4 $y}
foreach x {11.95 12.7} {
    via1 $x 0.255
    rect m2 [expr {$x - 0.14}] 0.095 [expr {$x + 0.14}] 0.79
    via2 $x 0.605
}

# OUTPUT
box values [u -$edge] 0 [u $edge] [u $top]
puts "slice: [format %.2f [expr {2 * $edge}]] x [format %.2f $top] um"
file mkdir $outdir/cells
foreach cell [cellname list children slice] {cellname filepath $cell $outdir/cells}
writeall force
gds write $outdir/slice.gds
quit -noprompt
