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

# PORTS AND MIRROR
# The column nets run through the slice on metal 3 and abut at the top and bottom edges, CK on
# the axis. The side ports leave on metal 2.
set column_ports {VIN VDD CKS CK CAL VSS VBN}
set left_ports {VTAP TP3 TP2 TP1 TP0}
set right_ports {Q QB TN3 TN2 TN1 TN0}

# Net pairs drawn as mirror images. The right half is the left one drawn again with x negated
# and each net replaced by its partner.
set mirror {gate_p gate_n mux_p mux_n int_p int_n latch_p latch_n Q QB sr_q_x sr_qb_x
    en_vin en_ref en_vin_b en_ref_b vin_nand_x ref_nand_x VIN VTAP}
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
proc u {v} {return [expr {round($v / 0.005)}]}

proc rect {layer x0 y0 x1 y1} {
    global mx
    set a [expr {$mx * $x0}]
    set b [expr {$mx * $x1}]
    box values [u [expr {min($a, $b)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($a, $b)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc nm {net} {
    global mx partner
    if {$mx < 0 && [dict exists $partner $net]} {return [dict get $partner $net]}
    return $net
}

proc name {net layer x y} {
    global mx
    set x [expr {$mx * $x}]
    box values [u [expr {$x - 0.03}]] [u [expr {$y - 0.03}]] [u [expr {$x + 0.03}]] [u [expr {$y + 0.03}]]
    label [nm $net] c $layer
}

proc rawname {net layer x y} {
    global mx
    set x [expr {$mx * $x}]
    box values [u [expr {$x - 0.03}]] [u [expr {$y - 0.03}]] [u [expr {$x + 0.03}]] [u [expr {$y + 0.03}]]
    label $net c $layer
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

# poly contact, long side vertical (v) or horizontal (h)
proc pcon {x y {dir v}} {
    if {$dir eq "v"} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A strip of fingers sharing one diffusion. Along x (dir x) the fingers span y from t0 to t0+w,
# along y they span x. Items alternate column, gate, column: a column is its net, or "-" for an
# uncontacted one between two gates. Returns the centre of each item along the strip.
proc strip {kind dir s0 t0 w l items} {
    set diff [expr {$kind eq "pmos" ? "pdiff" : "ndiff"}]
    set s $s0
    set centres {}
    set k 0
    foreach item $items {
        if {$k % 2} {
            set s1 [expr {$s + $l}]
            srect $dir $diff $s $t0 $s1 [expr {$t0 + $w}]
            srect $dir poly $s [expr {$t0 - 0.13}] $s1 [expr {$t0 + $w + 0.13}]
            srect $dir $kind $s $t0 $s1 [expr {$t0 + $w}]
        } else {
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

# TAIL
# The switch's drain and the source's source are one uncontacted diffusion, which widens from
# the switch's 8 um finger to the source's 16 um one.
set tail_y 0.75
set ck_y [expr {$tail_y + 0.365}]
set vbn_y [expr {$tail_y + 1.04}]
set tail_top [expr {$vbn_y + 0.79}]
rect ndiff -4 $tail_y 4 [expr {$vbn_y - 0.3}]
rect ndiff -8 [expr {$vbn_y - 0.3}] 8 $tail_top
rect ndiffc -3.94 [expr {$tail_y + 0.06}] 3.94 [expr {$tail_y + 0.23}]
rect locali -4.02 [expr {$tail_y + 0.06}] 4.02 [expr {$tail_y + 0.23}]
rect poly -4.13 [expr {$ck_y - 0.075}] 4.13 [expr {$ck_y + 0.075}]
rect nmos -4 [expr {$ck_y - 0.075}] 4 [expr {$ck_y + 0.075}]
rect poly -8.13 $vbn_y 8.13 [expr {$vbn_y + 0.5}]
rect nmos -8 $vbn_y 8 [expr {$vbn_y + 0.5}]
rect ndiffc -7.94 [expr {$tail_top - 0.23}] 7.94 [expr {$tail_top - 0.06}]
rect locali -8.02 [expr {$tail_top - 0.23}] 8.02 [expr {$tail_top - 0.06}]
name tail locali -6 [expr {$tail_top - 0.145}]
name tail_switch ndiff -6 [expr {$vbn_y - 0.1}]

# trickle beside the source, on its gate line
set tx 8.3
rect ndiff $tx [expr {$vbn_y - 0.29}] [expr {$tx + 0.42}] $tail_top
rect nmos $tx $vbn_y [expr {$tx + 0.42}] [expr {$vbn_y + 0.5}]
rect poly 8.13 $vbn_y [expr {$tx + 0.55}] [expr {$vbn_y + 0.5}]
foreach y [list [expr {$vbn_y - 0.145}] [expr {$tail_top - 0.145}]] {
    rect ndiffc [expr {$tx + 0.06}] [expr {$y - 0.085}] [expr {$tx + 0.36}] [expr {$y + 0.085}]
    rect locali [expr {$tx - 0.02}] [expr {$y - 0.085}] [expr {$tx + 0.44}] [expr {$y + 0.085}]
}
rect locali 8.02 [expr {$tail_top - 0.23}] [expr {$tx + 0.1}] [expr {$tail_top - 0.06}]

# PAIR
# Common centroid along y, A B B A, the fingers 8 um long across the axis. Each strip shares its
# tail between the two halves; a dummy poly line faces every drain, so that all four drains see
# the same neighbours.
set pair_y [expr {$tail_top + 0.6}]
set s1 [strip nmoslvt y $pair_y -4 8 0.15 {int_p gate_p tail gate_n int_n}]
set strip2_y [expr {$pair_y + 1.77}]
set s2 [strip nmoslvt y $strip2_y -4 8 0.15 {int_n gate_n tail gate_p int_p}]
set pair_top [expr {$strip2_y + 1.17}]
set ia [list [lindex $s1 0] [lindex $s2 4]]
set ib [list [lindex $s1 4] [lindex $s2 0]]
set ga [list [lindex $s1 1] [lindex $s2 3]]
set gb [list [lindex $s1 3] [lindex $s2 1]]
set tails [list [expr {$tail_top - 0.145}] [lindex $s1 2] [lindex $s2 2]]
set tail_m1_top $pair_top

# LATCH
# The nfets sit on the pair's axis, each under its pfet on one gate line; the two resets share
# the VDD column on the axis.
set latch_y [expr {$pair_top + 0.6}]
set platch_y [expr {$latch_y + 1.85}]
set gap_y [expr {$latch_y + 1.425}]
set lp [strip pmos x -1.025 $platch_y 1 0.15 {VDD latch_n latch_p CK VDD CK latch_n latch_p VDD}]
rect poly -0.295 [expr {$platch_y + 1.13}] 0.295 [expr {$platch_y + 1.28}]
pcon 0 [expr {$platch_y + 1.35}] h
foreach x {-0.88 0 0.88} {mcon $x [expr {$platch_y + 0.5}]}
rect m1 -1.73 [expr {$platch_y + 0.385}] 1.73 [expr {$platch_y + 0.615}]
name VDD m1 -1.2 [expr {$platch_y + 0.5}]
set ri [strip pmos x -2.2 $platch_y 2 0.15 {int_p CK VDD}]
foreach mx {1 -1} {
    set ln [strip nmoslvt x -1.025 $latch_y 1 0.15 [list [nm int_p] [nm latch_n] [nm latch_p]]]
    rect poly -0.735 [expr {$latch_y + 1.13}] -0.585 [expr {$platch_y - 0.13}]
    rect poly -1.095 [expr {$gap_y - 0.165}] -0.585 [expr {$gap_y + 0.165}]
    pcon -0.96 $gap_y
    rect locali -0.525 [expr {$latch_y + 0.98}] -0.355 [expr {$platch_y + 0.02}]
    name latch_p locali -0.44 [expr {$latch_y + 0.5}]
    set y [expr {$mx > 0 ? $gap_y + 0.22 : $gap_y - 0.22}]
    mcon -0.44 $y
    rect m1 -0.555 [expr {$y - 0.115}] 1.075 [expr {$y + 0.115}]
    rect m1 0.845 [expr {min($y, $gap_y) - 0.115}] 1.075 [expr {max($y, $gap_y) + 0.115}]
    mcon 0.96 $gap_y

    # pair gates and drains
    set gys [expr {$mx > 0 ? $ga : $gb}]
    foreach y $gys {
        rect poly -4.6 [expr {$y - 0.075}] -4 [expr {$y + 0.075}]
        pcon -4.5 $y
    }
    rect locali -4.585 [expr {[lmin $gys] - 0.165}] -4.415 [expr {[lmax $gys] + 0.165}]
    name gate_p locali -4.5 [lmin $gys]
    foreach y [expr {$mx > 0 ? $ia : $ib}] {mcon -3.7 $y}
    set int_y [expr {$latch_y + 0.25}]
    rect m1 -3.815 $pair_y -3.585 [expr {$int_y + 0.115}]
    mcon -0.88 $int_y
    rect m1 -3.815 [expr {$int_y - 0.115}] -0.88 [expr {$int_y + 0.115}]
    name int_p m1 -3.7 $pair_y

    # reset of the integrating node
    strip pmos x -2.2 $platch_y 2 0.15 [list [nm int_p] CK VDD]
    mcon -2.055 [expr {$platch_y + 0.3}]
    rect m1 -2.17 [expr {$int_y - 0.115}] -1.94 [expr {$platch_y + 0.3}]
    rect poly -1.91 [expr {$platch_y + 2}] -1.76 [expr {$platch_y + 2.4}]
    pcon -1.835 [expr {$platch_y + 2.4}]
    stack -1.835 [expr {$platch_y + 2.4}] -0.6 2
    mcon -1.615 [expr {$platch_y + 0.5}]

    # tail switch gate
    rect poly -4.635 [expr {$ck_y - 0.075}] -4 [expr {$ck_y + 0.075}]
    pcon -4.5 $ck_y
    stack -4.5 $ck_y -0.3 2
}
set mx 1
rect m2 -1.965 [expr {$platch_y + 1.66}] 1.965 [expr {$platch_y + 1.94}]
rect m2 -4.63 [expr {$ck_y - 0.44}] 4.63 [expr {$ck_y - 0.16}]
mcon 0 [expr {$platch_y + 1.35}]
rect m1 -0.115 [expr {$platch_y + 1.35}] 0.565 [expr {$platch_y + 1.96}]
via1 0.45 [expr {$platch_y + 1.8}]
rect m1 0.335 [expr {$platch_y + 1.35}] 0.565 [expr {$platch_y + 1.8}]
foreach y [list [expr {$ck_y - 0.3}] [expr {$platch_y + 1.8}]] {via2 0 $y}
foreach y $tails {mcon 0 $y}
rect m1 -0.115 [expr {$tail_top - 0.29}] 0.115 $tail_m1_top
rect nwell -2.4 [expr {$platch_y - 0.18}] 2.4 [expr {$platch_y + 2.18}]

# VBN
rect poly -8.535 $vbn_y -8 [expr {$vbn_y + 0.5}]
pcon -8.4 [expr {$vbn_y + 0.25}]
mcon -8.4 [expr {$vbn_y + 0.25}]
rect m1 -8.515 0.72 -8.285 [expr {$vbn_y + 0.25}]
via1 -8.4 0.72
rect m2 -11.24 0.58 -8.27 0.86
via2 -11.1 0.72


# SIDES
# Drawn for the left half and mirrored. On the right the VIN gate is the second VTAP gate and
# the calibration gate is the off gate, tied to its supply.
proc sn {net} {
    global mx
    if {$mx < 0} {
        switch -- $net {
            VIN {return VTAP}
            en_cal {return VSS}
            en_cal_b {return VDD}
        }
    }
    return [nm $net]
}
set bus_en_cal -13.3
set bus_vtap -12.6
set bus_vin -11.85
set bus_en_vin -10.3
set bus_en_cal_b -8.25
set bus_en_vin_b -7.55
set cap_y 2.88
set sw_y 4.1
set tgp_y 5.2
foreach mx {1 -1} {
    # mode gates and sampling nfet
    strip nmoslvt y 0.75 -12.6 2 0.15 [list VTAP en_cal mux_p en_vin VIN]
    rect poly -13.435 1.04 -12.6 1.19
    pcon -13.3 1.115
    rect locali -12.8 0.81 -12.6 0.98
    rect poly -10.6 1.48 -10.165 1.63
    rect poly -10.435 1.48 -10.165 2.215
    pcon -10.3 2.05
    strip nmoslvt x -9.95 0.8 1 0.15 [list mux_p CKS gate_p]
    rect poly -9.66 1.8 -9.51 2.16
    pcon -9.585 2.16
    mcon -11.0 1.335
    mcon -9.805 1.3
    rect m1 -11.115 1.22 -9.69 1.45
    name mux_p m1 -10.5 1.335
    rect m1 -10.05 1.22 -9.69 1.81
    via1 -9.805 1.65
    rect m2 -9.935 1.49 -9.36 1.81
    via2 -9.5 1.65
    rect m3 -9.65 1.65 -9.35 6.5
    stack -9.5 [expr {$tgp_y + 0.6}] 0.35
    mcon -9.365 1.0
    rect m1 -9.48 0.885 -8.835 1.115
    rect m1 -9.065 0.885 -8.835 2.62
    via1 -8.95 2.62
    rect m2 -9.08 2.46 -8.82 3.74
    rect m2 -9.08 3.46 -4.77 3.74
    via1 -4.9 3.6
    mcon -4.5 3.65
    rect m1 -5.03 3.535 -4.385 3.765
    rect locali -4.585 3.515 -4.415 3.9
    name gate_p m2 -7 3.6
    mcon -9.585 2.16
    rect m1 -10.03 2.0 -9.47 2.32
    via1 -9.9 2.16

    # trim capacitors, a dummy at the outer end, then bits 0 to 3 inwards
    set items {VSS}
    foreach bit {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3} {lappend items [nm trim_p$bit] VSS}
    set cap [strip nmos x -13.46 $cap_y 0.42 0.25 $items]
    foreach k [lsearch -all $items VSS] {
        if {$k % 2} continue
        mcon [lindex $cap $k] [expr {$cap_y + 0.21}]
    }
    rect m1 -13.43 [expr {$cap_y + 0.095}] -5.1 [expr {$cap_y + 0.325}]
    rect m1 -6.41 0.1 -6.18 [expr {$cap_y + 0.325}]
    set gates {}
    for {set k 1} {$k < [llength $items]} {incr k 2} {lappend gates [lindex $cap $k]}
    foreach bit {0 1 2 3} first {0 1 3 7} last {0 2 6 14} {
        rect poly [expr {[lindex $gates $first] - 0.125}] 3.43 [expr {[lindex $gates $last] + 0.125}] 3.58
    }

    # trim switches: int_p between every two, bit 3 next to the pair
    set items {}
    set cols {t0 P t1 P t2 P t2 P t3 P t3 P t3 P t3 P}
    set gbits {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3}
    foreach c $cols g [concat $gbits {{}}] {
        lappend items [expr {$c eq "P" ? [nm int_p] : [nm trim_p[string index $c 1]]}]
        if {$g ne ""} {lappend items [nm trim_p${g}_b]}
    }
    set sw [strip pmos x -12.51 $sw_y 0.42 0.15 $items]
    set ps {}
    foreach k [lsearch -all $cols P] {
        set x [lindex $sw [expr {2 * $k}]]
        lappend ps $x
        mcon $x [expr {$sw_y + 0.21}]
    }
    rect m1 [lindex $ps 0] [expr {$sw_y + 0.095}] -3.7 [expr {$sw_y + 0.325}]
    name int_p m1 -9 [expr {$sw_y + 0.21}]
    foreach bit {0 1 2 3} pad {-13.045 -11.93 -10.3 -7.3} sw_pad {-13.1 -11.3 -10.165 -9.0} {
        set xs {}
        foreach k [lsearch -all $cols t$bit] {
            set x [lindex $sw [expr {2 * $k}]]
            lappend xs $x
            rect locali [expr {$x - 0.085}] 3.6 [expr {$x + 0.085}] [expr {$sw_y + 0.02}]
        }
        pcon $pad 3.6 h
        rect locali [expr {min($pad, [lmin $xs]) - 0.085}] 3.515 [expr {max($pad, [lmax $xs]) + 0.085}] 3.685
        name trim_p$bit locali [lmin $xs] 3.6
        set gx {}
        foreach k [lsearch -all $gbits $bit] {lappend gx [lindex $sw [expr {2 * $k + 1}]]}
        rect poly [expr {min([lmin $gx] - 0.075, $sw_pad)}] [expr {$sw_y + 0.55}] [expr {max([lmax $gx] + 0.075, $sw_pad)}] [expr {$sw_y + 0.7}]
        foreach x $gx {rect poly [expr {$x - 0.075}] [expr {$sw_y + 0.5}] [expr {$x + 0.075}] [expr {$sw_y + 0.7}]}
        rect poly [expr {$sw_pad - 0.165}] [expr {$sw_y + 0.55}] [expr {$sw_pad + 0.165}] [expr {$sw_y + 0.7}]
        pcon $sw_pad [expr {$sw_y + 0.75}] h
        stack $sw_pad [expr {$sw_y + 0.75}] 0.2 2
    }

    # transmission gate pfets and the sampling pfet
    rect locali -12.8 [expr {$tgp_y + 0.06}] -12.6 [expr {$tgp_y + 0.23}]
    strip pmos y $tgp_y -12.6 4 0.15 [list VTAP en_cal_b mux_p:0.7 en_vin_b VIN]
    set g1 [expr {$tgp_y + 0.365}]
    set g2 [expr {$tgp_y + 1.215}]
    rect poly -8.6 [expr {$g1 - 0.075}] -8.115 [expr {$g1 + 0.075}]
    pcon -8.25 $g1
    rect poly -8.6 [expr {$g2 - 0.075}] -7.415 [expr {$g2 + 0.075}]
    pcon -7.55 $g2
    strip pmos x -7.1 [expr {$tgp_y + 0.1}] 1 0.15 [list mux_p cks_b gate_p]
    rect locali -8.6 [expr {$tgp_y + 0.705}] -6.87 [expr {$tgp_y + 0.875}]
    name mux_p locali -8.3 [expr {$tgp_y + 0.79}]
    rect poly -6.81 [expr {$tgp_y + 1.1}] -6.66 [expr {$tgp_y + 1.45}]
    pcon -6.735 [expr {$tgp_y + 1.45}]
    stack -6.515 [expr {$tgp_y + 0.5}] -0.55 2
    rect m2 -6.645 3.46 -6.385 [expr {$tgp_y - 0.05}]

    # column and bus contacts
    foreach x [list $bus_vtap $bus_vin $bus_vtap $bus_vin $bus_en_cal $bus_en_vin $bus_en_cal_b $bus_en_vin_b] \
        y [list 0.895 1.775 [expr {$tgp_y + 0.145}] [expr {$tgp_y + 1.435}] 1.115 2.05 $g1 $g2] \
        dy {0.35 0.35 0.35 -0.35 0.35 0.35 0.35 0.35} {
        if {$mx < 0 && $x == $bus_en_cal} {
            mcon $x $y
            rect m1 [expr {$x - 0.115}] 0.1 [expr {$x + 0.115}] $y
            continue
        }
        stack $x $y $dy
    }
}
set mx 1
rect m2 -10.03 2.02 10.03 2.3
via2 -0.7 2.16
rect nwell -13.6 [expr {$sw_y - 0.18}] -4.34 [expr {$tgp_y + 1.76}]
rect nwell 4.34 [expr {$sw_y - 0.18}] 13.6 [expr {$tgp_y + 1.76}]

# LOGIC
# One row on either side of the latch: nfets below, pfets above, gates on shared poly lines,
# every input pad at pad_y in the gap.
set ln_y 7.35
set lp_y 9.25
set pad_y 8.89
set vss_y 7.075
set vdd_y 10.755
set pins [dict create]    ;# net -> {x y} ... in drawn coordinates

proc pin {net x y} {
    global pins mx
    dict lappend pins $net [list [expr {$mx * $x}] $y]
}

proc gate_pad {x g side} {
    global pad_y
    if {$side < 0} {
        rect poly [expr {$x - 0.135}] [expr {$pad_y - 0.165}] [expr {$g + 0.075}] [expr {$pad_y + 0.165}]
    } else {
        rect poly [expr {$g - 0.075}] [expr {$pad_y - 0.165}] [expr {$x + 0.135}] [expr {$pad_y + 0.165}]
    }
    pcon $x $pad_y
}

proc supply_li {x top bottom} {
    rect locali [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
}

proc inverter {x0 in out wn wp} {
    global ln_y lp_y pad_y vss_y vdd_y
    strip nmos x $x0 $ln_y $wn 0.15 [list VSS $in $out]
    strip pmos x $x0 $lp_y $wp 0.15 [list VDD $in $out]
    rect poly [expr {$x0 + 0.29}] [expr {$ln_y + $wn}] [expr {$x0 + 0.44}] $lp_y
    gate_pad [expr {$x0 + 0.165}] [expr {$x0 + 0.365}] -1
    rect locali [expr {$x0 + 0.5}] [expr {$ln_y + $wn - 0.1}] [expr {$x0 + 0.67}] [expr {$lp_y + 0.1}]
    supply_li [expr {$x0 + 0.145}] $ln_y [expr {$vss_y - 0.085}]
    supply_li [expr {$x0 + 0.145}] [expr {$vdd_y + 0.085}] [expr {$lp_y + $wp}]
    pin $in [expr {$x0 + 0.165}] $pad_y
    pin $out [expr {$x0 + 0.585}] $pad_y
    rawname $out locali [expr {$x0 + 0.585}] $pad_y
}

proc nand {x0 a b out mid wn wp} {
    global ln_y lp_y pad_y vss_y vdd_y
    strip nmos x $x0 $ln_y $wn 0.15 [list $out $a -:0.29 $b VSS]
    strip pmos x $x0 $lp_y $wp 0.15 [list VDD $a $out $b VDD]
    rect poly [expr {$x0 + 0.29}] [expr {$ln_y + $wn}] [expr {$x0 + 0.44}] $lp_y
    rect poly [expr {$x0 + 0.73}] [expr {$ln_y + $wn}] [expr {$x0 + 0.88}] $lp_y
    gate_pad [expr {$x0 + 0.165}] [expr {$x0 + 0.365}] -1
    gate_pad [expr {$x0 + 1.005}] [expr {$x0 + 0.805}] 1
    set top [expr {$ln_y + $wn}]
    rect locali [expr {$x0 + 0.06}] [expr {$top - 0.1}] [expr {$x0 + 0.67}] [expr {$top + 0.19}]
    rect locali [expr {$x0 + 0.5}] [expr {$top - 0.1}] [expr {$x0 + 0.67}] [expr {$lp_y + 0.1}]
    supply_li [expr {$x0 + 1.025}] $ln_y [expr {$vss_y - 0.085}]
    supply_li [expr {$x0 + 0.145}] [expr {$vdd_y + 0.085}] [expr {$lp_y + $wp}]
    supply_li [expr {$x0 + 1.025}] [expr {$vdd_y + 0.085}] [expr {$lp_y + $wp}]
    pin $a [expr {$x0 + 0.165}] $pad_y
    pin $b [expr {$x0 + 1.005}] $pad_y
    pin $out [expr {$x0 + 0.585}] $pad_y
    rawname $out locali [expr {$x0 + 0.585}] $pad_y
    rawname $mid ndiff [expr {$x0 + 0.585}] [expr {$ln_y + 0.1}]
}

set slots {-12.86 -11.86 -10.86 -9.86 -8.86 -7.86 -6.42 -5.42 -3.98}
foreach mx {1 -1} side {p n} {
    foreach k {0 1 2 3} {
        inverter [lindex $slots $k] T[string toupper $side]$k trim_${side}${k}_b 0.42 0.42
    }
    set sr [expr {$mx > 0 ? {Q latch_p QB sr_q_x} : {QB latch_n Q sr_qb_x}}]
    lassign $sr out a b mid
    nand [lindex $slots 8] $a $b $out $mid 1 1
    if {$mx > 0} {
        inverter [lindex $slots 4] en_cal_b en_cal 0.84 0.84
        nand [lindex $slots 5] CKS CAL en_cal_b cal_nand_x 0.84 0.84
        inverter [lindex $slots 6] en_vin_b en_vin 0.84 0.84
        nand [lindex $slots 7] CKS cal_b en_vin_b vin_nand_x 0.84 0.84
    } else {
        inverter [lindex $slots 4] CAL cal_b 0.42 0.84
        inverter [lindex $slots 5] CKS cks_b 0.42 1
        inverter [lindex $slots 6] en_ref_b en_ref 0.84 0.84
        nand [lindex $slots 7] CKS VDD en_ref_b ref_nand_x 0.84 0.84
    }
    # rails
    rect locali -13.3 [expr {$vss_y - 0.085}] -2.8 [expr {$vss_y + 0.085}]
    tap n -13.3 [expr {$vdd_y - 0.205}] -2.75 [expr {$vdd_y + 0.205}]
    rect locali -13.3 [expr {$vdd_y - 0.085}] -2.45 [expr {$vdd_y + 0.085}]
    mcon -13.2 $vdd_y
    rect m1 -13.6 [expr {$vdd_y - 0.145}] -13.085 [expr {$vdd_y + 0.145}]
    mcon -2.55 $vdd_y
    rect m1 -2.665 $vdd_y -2.435 11.05
    via1 -2.55 11.05
    mcon -4.2 $vss_y
    via1 -4.2 [expr {$vss_y + 0.25}]
    rect m1 -4.315 $vss_y -4.085 [expr {$vss_y + 0.25}]
    tap n -13.38 4.1 -12.97 4.55
    mcon -13.175 4.325
    rect m1 -13.6 4.18 -13.06 4.47
    rect m1 -13.6 4.18 -13.4 $vdd_y
    rect m1 -13.56 [expr {$vdd_y - 0.155}] -13.2 [expr {$vdd_y + 0.155}]
}
set mx 1
rect m2 -4.33 [expr {$vss_y + 0.11}] 4.33 [expr {$vss_y + 0.39}]
via2 1.4 [expr {$vss_y + 0.25}]
rect nwell -13.6 [expr {$lp_y - 0.18}] 13.6 [expr {$vdd_y + 0.385}]

# SUPPLY LINKS
set mx 1
rect m2 -2.68 10.91 2.68 11.19
via2 -1.4 11.05
via1 -1.0 [expr {$platch_y + 0.5}]
rect m2 -1.54 [expr {$platch_y + 0.34}] -0.87 [expr {$platch_y + 0.66}]
via2 -1.4 [expr {$platch_y + 0.5}]

# LOCAL LINKS
foreach mx {1 -1} {
    # latch to the SR latch
    set y [expr {$mx > 0 ? $gap_y + 0.22 : $gap_y - 0.22}]
    via1 -0.2 $y
    rect m2 -3.945 [expr {$y - 0.14}] -0.07 [expr {$y + 0.14}]
    via1 -3.815 $y
    rect m1 -3.93 $y -3.7 $pad_y
    mcon -3.815 $pad_y

    # trim switch gates from their inverters
    foreach bit {0 1 2 3} drop {-13.1 -11.3 -10.165 -9.0} {
        set out [expr {[lindex $slots $bit] + 0.585}]
        rect m2 [expr {$drop - 0.13}] [expr {$sw_y + 0.95}] [expr {$drop + 0.13}] 7.1
        via1 $drop 7.1
        rect m1 [expr {min($drop, $out) - 0.13}] 6.94 [expr {max($drop, $out) + 0.13}] 7.26
        rect m1 [expr {$out - 0.115}] 6.985 [expr {$out + 0.115}] 7.9
        mcon $out 7.9
    }

    # sampling pfet gates
    mcon -6.735 [expr {$tgp_y + 1.45}]
    via1 -6.735 6.85
}
set mx 1
rect m2 -6.865 6.71 6.865 6.99
mcon 7.275 8.3
rect m1 7.16 7.2 7.39 8.3
rect m1 6.62 7.2 7.39 7.43
rect m1 6.62 6.85 6.85 7.43

# CHANNEL
# Metal 2 tracks above the logic, metal 1 stubs down to the gate pads, metal 3 to the buses.
# A pin: x and kind (pad, bus, edge).
set nets {
    CKS {{-7.695 pad} {-5.255 pad} {5.255 pad} {7.695 pad} {-0.7 bus}}
    CAL {{-6.855 pad} {8.695 pad} {0.7 bus}}
    cal_b {{-4.415 pad} {8.275 pad}}
    Q {{-3.395 pad} {2.975 pad} {13.6 edge}}
    QB {{3.395 pad} {-2.975 pad} {13.6 edge}}
    VTAP {{-13.6 edge} {-12.6 bus} {11.85 bus} {12.6 bus}}
    en_cal {{-8.275 pad} {-13.3 bus}}
    en_cal_b {{-7.275 pad} {-8.695 pad} {-8.25 bus}}
    en_vin {{-5.835 pad} {-10.3 bus}}
    en_vin_b {{-4.835 pad} {-6.255 pad} {-7.55 bus}}
    en_ref {{5.835 pad} {10.3 bus}}
    en_ref_b {{4.835 pad} {6.255 pad} {7.55 bus}}
    VDD {{-1.4 bus} {8.25 bus} {4.415 pad}}
}
foreach k {0 1 2 3} {
    set x [expr {[lindex $slots $k] + 0.165}]
    lappend nets TP$k [list [list -13.6 edge] [list $x pad]]
    lappend nets TN$k [list [list 13.6 edge] [list [expr {-$x}] pad]]
}
set bus_from [dict create -13.3 1.815 -12.6 1.595 -10.3 2.75 -8.25 6.265 -7.55 7.115 \
    11.85 1.775 12.6 1.595 10.3 2.75 7.55 7.115 8.25 6.265]
set track0 11.55
set pitch 0.52
set busy {}
foreach {net list} $nets {
    set xs [lmap p $list {lindex $p 0}]
    set x0 [lmin $xs]
    set x1 [lmax $xs]
    set t 0
    while {1} {
        set free 1
        foreach b $busy {
            lassign $b bt bx0 bx1
            if {$bt == $t && $x0 < $bx1 + 0.6 && $x1 > $bx0 - 0.6} {set free 0; break}
        }
        if {$free} break
        incr t
    }
    lappend busy [list $t $x0 $x1]
    set y [expr {$track0 + $t * $pitch}]
    rect m2 [expr {$x0 - 0.14}] [expr {$y - 0.14}] [expr {$x1 + 0.14}] [expr {$y + 0.14}]
    foreach p $list {
        lassign $p x kind
        switch $kind {
            pad {
                mcon $x $pad_y
                rect m1 [expr {$x - 0.115}] $pad_y [expr {$x + 0.115}] $y
                via1 $x $y
            }
            bus {
                if {[dict exists $bus_from $x]} {
                    set from [dict get $bus_from $x]
                    rect m3 [expr {$x - 0.15}] [expr {min($from, $y) - 0.19}] [expr {$x + 0.15}] [expr {max($from, $y) + 0.19}]
                }
                via2 $x $y
            }
            edge {
                set side [expr {$x < 0 ? "w" : "e"}]
                set e0 [expr {$x < 0 ? $x - 0.14 : $x - 0.3}]
                box values [u [expr {$x < 0 ? $x : $x - 0.3}]] [u [expr {$y - 0.14}]] [u [expr {$x < 0 ? $x + 0.3 : $x}]] [u [expr {$y + 0.14}]]
                label $net $side m2
                port make
            }
        }
    }
    if {$net ni {VDD VTAP CKS CAL Q QB} && ![string match T?? $net] && ![string match T? $net]} {
        box values [u [expr {$x0 - 0.03}]] [u [expr {$y - 0.03}]] [u [expr {$x0 + 0.03}]] [u [expr {$y + 0.03}]]
        label $net c m2
    }
}
set top [expr {$track0 + ([lmax [lmap b $busy {lindex $b 0}]] + 1) * $pitch + 0.2}]

# MIM CAPACITORS
# Boost under, hold over, one metal 4 line from both top plates down to the gate node between
# them, 1.34 um from either plate edge.
proc mim {x0 y0 size} {
    set x1 [expr {$x0 + $size}]
    set y1 [expr {$y0 + $size}]
    rect m3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcapcontact [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect m4 [expr {$x0 + 0.19}] [expr {$y0 + 0.19}] [expr {$x1 - 0.19}] [expr {$y1 - 0.19}]
}
foreach mx {1 -1} {
    mim -5.93 1.0 1.6
    via2 -4.0 0.815
    rect m3 -4.2 0.625 -3.81 1.2
    mim -5.95 6.05 3.0
    rect m3 -2.8 [expr {$vss_y + 0.05}] -2.2 [expr {$vss_y + 0.45}]
    via2 -2.45 [expr {$vss_y + 0.25}]
    rect m2 -5.33 3.46 -4.77 3.76
    rect m2 -5.33 3.46 -5.07 4.13
    via2 -5.2 4.13
    rect m3 -5.4 3.94 -5.0 4.7
    via3 -5.2 4.5
    rect m4 -5.35 2.3 -5.05 6.35
}
set mx 1
# BOTTOM RAIL
set edge 13.6
tap p [expr {-$edge + 0.1}] 0.05 [expr {$edge - 0.1}] 0.46
rect m1 [expr {-$edge + 0.1}] 0.1 [expr {$edge - 0.1}] 0.41
for {set x -13} {$x <= 13.01} {set x [expr {$x + 1}]} {
    rect viali [expr {$x - 0.085}] 0.17 [expr {$x + 0.085}] 0.34
}
foreach x {-3 -1 1 3} {
    mcon $x [expr {$tail_y + 0.145}]
    rect m1 [expr {$x - 0.115}] 0.1 [expr {$x + 0.115}] [expr {$tail_y + 0.29}]
}
mcon [expr {$tx + 0.21}] [expr {$vbn_y - 0.145}]
rect m1 [expr {$tx + 0.095}] 0.1 [expr {$tx + 0.325}] [expr {$vbn_y - 0.145}]
via1 1.9 0.255
rect m2 1.4 0.095 1.9 0.415
via2 1.4 0.255
name VSS m1 -7 0.255

foreach net $column_ports x {-11.85 -1.4 -0.7 0 0.7 1.4 -11.1} {
    rect m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] $top
    box values [u [expr {$x - 0.19}]] 0 [u [expr {$x + 0.19}]] [u 0.38]
    label $net s m3
    port make
}

# OUTPUT
box values [u -$edge] 0 [u $edge] [u $top]
puts "slice: [format %.2f [expr {2 * $edge}]] x [format %.2f $top] um"
save
gds write $outdir/slice.gds
quit -noprompt
