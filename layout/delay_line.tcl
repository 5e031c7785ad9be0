# Delay line layout

# Device sizes (um), as in spice/delay_line.sp
set unit_n_w 0.5;  set unit_p_w 0.84; set unit_l 0.15; set unit_mim 1.0
set mpt_w 5;   set mpt_l 0.3;  set mpt_m 30
set mnt_w 5;   set mnt_l 0.3;  set mnt_m 10
set mps_w 16; set mns_w 8
set mpr_w 2;   set mnr_w 1
set mpb_w 5;   set mnb_w 2.5

# Bias, output stage and code drivers (per bit, code0 first; m=2 as twice the width)
set mb1_w 4;   set mb1_l 0.5
set mb2_w 4;   set mb2_l 0.5;  set mb2_m 4
set mb3_w 15;  set mb4_w 15;   set mb34_l 0.3
set mb5_w 15;  set mb5_m 8;    set mb8_w 15;  set mb8_m 4
set mb6_w 5;   set mb6_m 4;    set mb7_w 5;   set mb7_m 6;   set mb67_l 0.3
set ms1_w 0.42; set ms1_l 8
set ms2_w 0.42; set ms2_l 1
set ms3_w 2
set r1_w 1.0;  set r1_l 4.35
set cb_size 20
set mdp_w {8 8 8 8 8 8 8 8}
set mdn_w {4 4 4 4 4 4 4 4}
set mep_w {8 8 8 8 8 8 8 8}
set men_w {4 4 4 4 4 4 4 4}
set mtn_w 1.5; set mtp_w 5
set mip_w 6;   set min_w 2.95
set mop_w 18;  set mon_w 8
set mobp_w 18; set mobn_w 8
set mxp1_w 0.84; set mxn1_w 0.42
set mxp2_w 0.84; set mxn2_w 0.42

# Slot 16's code bit for each stage pair; "off" is the dummy unit on stage 16
set slot_bits {3 2 3 1 3 2 3 {0 off}}

# Drawing helpers
proc um {value} { return [format %.3fum $value] }

proc r {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    r m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    r m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    r m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    r m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m1 to m3 stack
proc stack13 {x y} { via1 $x $y; via2 $x $y }

# Poly contact with li and m1 over it
proc pcon {x y} {
    r poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    r li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Column centre and gate edge of a finger row starting at x0
proc col {x0 l i} { return [expr {$x0 + 0.145 + $i * ($l + 0.29)}] }
proc gate {x0 l i} { return [expr {$x0 + 0.29 + $i * ($l + 0.29)}] }
proc devwidth {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }

# Transistor of nf fingers, gates vertical, every column contacted up to li
# and, unless metal is 0, up to m1
proc mos {type x0 y0 w l nf {metal 1}} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set x1 [expr {$x0 + [devwidth $l $nf]}]
    set y1 [expr {$y0 + $w}]
    r $diff $x0 $y0 $x1 $y1
    for {set i 0} {$i < $nf} {incr i} {
        set gx [gate $x0 $l $i]
        r poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] [expr {$y1 + 0.13}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [col $x0 $l $i]
        r li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y1 + 0.02}]
        r $cont [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
        if {$metal} {
            r m1 [expr {$cx - 0.115}] $y0 [expr {$cx + 0.115}] $y1
            r mcon [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
        }
    }
}

# Vertical m1 strap on a column
proc strap {x y0 y1} { r m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1 }

# Horizontal wire of a given width centred on y
proc hwire {layer x0 x1 y w} { r $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }

# Unit MIM: capm with its m3 bottom plate and m4 top contact, lower left at (x, y)
proc mim {x y w l} {
    r m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $w + 0.14}] [expr {$y + $l + 0.14}]
    r m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + $w + 0.1}] [expr {$y + $l + 0.1}]
    r mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    r mimcc [expr {$x + 0.08}] [expr {$y + 0.08}] [expr {$x + $w - 0.08}] [expr {$y + $l - 0.08}]
}

# Taps under the rails, across a cell of width w
proc rails {w height} {
    set top [expr {$height - 0.7}]
    foreach {y diff cont} [list 0 psd psc $top nsd nsc] {
        r m1 0 $y $w [expr {$y + 0.7}]
        r $diff 0.2 [expr {$y + 0.2}] [expr {$w - 0.2}] [expr {$y + 0.5}]
        r li 0.24 [expr {$y + 0.265}] [expr {$w - 0.24}] [expr {$y + 0.435}]
        r $cont 0.32 [expr {$y + 0.265}] [expr {$w - 0.32}] [expr {$y + 0.435}]
        r mcon 0.32 [expr {$y + 0.265}] [expr {$w - 0.32}] [expr {$y + 0.435}]
    }
}

# Row geometry shared by the stage and the periphery (y, um)
set row_h 16.9
set row_pitch 17.5
set nb 1.8;   set nt 6.8
set pb 10.4;  set pt 15.4
set nwell_y 9.0
set y_vbn 1.375;  set y_vbq 15.825
set y_nbar 7.25;  set y_a 8.0;  set y_x 8.6;  set y_z 9.2;  set y_pbar 9.95
set code_lines {7 6 5 4 3 2 1 0}
proc c_line {bit}  { return [expr {$::nb + 0.25 + 0.5 * [lsearch $::code_lines $bit]}] }
proc cb_line {bit} { return [expr {$::pt - 0.25 - 0.5 * [lsearch $::code_lines $bit]}] }

# Unit strip geometry (x relative to the strip)
set unit_pitch 2.5
set unit_dev 0.3
set unit_cap_x 0.85; set unit_cap_y 10.1
set unit_b_x 1.695;  set unit_b_y 9.7;  set unit_b_ext 0.5
set unit_gate_n 5.9; set unit_gate_p 11.65

# ---- dl_unit: transmission gate and MIM in one strip ----
proc draw_unit {} {
    global unit_n_w unit_p_w unit_l unit_mim nt pb y_x y_a
    set x0 $::unit_dev
    mos n $x0 [expr {$nt - $unit_n_w}] $unit_n_w $unit_l 1 0
    mos p $x0 $pb $unit_p_w $unit_l 1 0
    set cx [col $x0 $unit_l 0]
    set cb [expr {[col $x0 $unit_l 1] + $::unit_b_ext}]

    # b contact set back from the gate, away from x
    foreach {diff cont y0 y1} [list ndiff ndc [expr {$nt - $unit_n_w}] $nt pdiff pdc $pb [expr {$pb + $unit_p_w}]] {
        r $diff [expr {$cb - 0.5}] $y0 [expr {$cb + 0.145}] $y1
        r li [expr {$cb - 0.085}] [expr {$y0 - 0.02}] [expr {$cb + 0.085}] [expr {$y1 + 0.02}]
        r $cont [expr {$cb - 0.085}] [expr {$y0 + 0.06}] [expr {$cb + 0.085}] [expr {$y1 - 0.06}]
    }
    set gx [expr {[gate $x0 $unit_l 0] + $unit_l / 2.0}]

    # li out of the diffusion into the channel, m1 from there on only: x and b
    # then run side by side for no more than a contact
    foreach c [list $cx $cb] {
        foreach {y0 y1} [list $nt [expr {$nt + 0.3}] [expr {$pb - 0.3}] $pb] {
            r li [expr {$c - 0.085}] $y0 [expr {$c + 0.085}] $y1
            r mcon [expr {$c - 0.085}] [expr {($y0 + $y1) / 2.0 - 0.085}] [expr {$c + 0.085}] [expr {($y0 + $y1) / 2.0 + 0.085}]
        }
    }

    # gates to their code tracks
    set gn [expr {$nt - $unit_n_w}]
    r poly [expr {$gx - $unit_l / 2.0}] $::unit_gate_n [expr {$gx + $unit_l / 2.0}] $gn
    pcon $gx $::unit_gate_n
    r m1 [expr {$gx - 0.13}] [expr {[c_line 7] - 0.15}] [expr {$gx + 0.13}] [expr {$::unit_gate_n + 0.16}]
    set gp [expr {$pb + $unit_p_w}]
    r poly [expr {$gx - $unit_l / 2.0}] $gp [expr {$gx + $unit_l / 2.0}] $::unit_gate_p
    pcon $gx $::unit_gate_p
    r m1 [expr {$gx - 0.13}] [expr {$::unit_gate_p - 0.16}] [expr {$gx + 0.13}] [expr {[cb_line 7] + 0.15}]

    # x strap straight through the channel; b jogs to the middle of the strip
    # and back, so that it runs well clear of x
    set lo [expr {$nt + 0.15}]
    set hi [expr {$pb - 0.15}]
    strap $cx $nt $pb
    via1 $cx $y_x
    set bx $::unit_b_x
    foreach y [list $lo $hi] {
        r m1 [expr {$cb - 0.115}] [expr {$y - 0.15}] [expr {$bx + 0.115}] [expr {$y + 0.15}]
    }
    # b passes under the x line on li, which couples far less than m1
    set y0 [expr {$y_x - 0.55}]
    set y1 [expr {$y_x + 0.55}]
    strap $bx $lo [expr {$y0 + 0.145}]
    strap $bx [expr {$y1 - 0.145}] $hi
    r li [expr {$bx - 0.085}] [expr {$y0 - 0.085}] [expr {$bx + 0.085}] [expr {$y1 + 0.085}]
    foreach y [list $y0 $y1] {
        r mcon [expr {$bx - 0.085}] [expr {$y - 0.085}] [expr {$bx + 0.085}] [expr {$y + 0.085}]
    }
    via1 $bx $::unit_b_y
    via2 $bx $::unit_b_y

    # MIM above the x line, plate down to the b via
    set px [expr {$::unit_cap_x - 0.14}]
    r m3 $px [expr {$::unit_b_y - 0.17}] [expr {$px + $unit_mim + 0.28}] $::unit_cap_y
    mim $::unit_cap_x $::unit_cap_y $unit_mim $unit_mim
}

# x of the unit's gate track, for the slot 16 vias
proc unit_gate_x {} { return [expr {[gate $::unit_dev $::unit_l 0] + $::unit_l / 2.0}] }

puts "delay_line: drawing dl_unit"
cellname rename (UNNAMED) dl_unit
load dl_unit
draw_unit

# ---- dl_stage: starved inverter, sixteen units, restoring inverters ----
set gap 0.45
set mpt_x 0.4
set mps_x [expr {$mpt_x + [devwidth $mpt_l $mpt_m] + $gap}]
set switch_fingers 4
set unit_x0 [expr {$mps_x + [devwidth 0.15 $switch_fingers] + 0.3}]
set units 16
set mpr_x [expr {$unit_x0 + $units * $unit_pitch + 0.2}]
set mpb_x [expr {$mpr_x + [devwidth 0.15 1] + $gap}]
set stage_w [expr {$mpb_x + [devwidth 0.15 1] + 0.3}]
set unit_bits {7 7 7 7 7 7 7 7 6 6 6 6 5 5 4 s}

proc draw_stage {} {
    global mpt_w mpt_l mpt_m mnt_w mnt_l mnt_m mps_w mns_w mpr_w mnr_w mpb_w mnb_w
    global nb nt pb pt row_h y_vbn y_vbq y_nbar y_a y_x y_z y_pbar
    global mpt_x mps_x switch_fingers unit_x0 mpr_x mpb_x stage_w unit_pitch unit_bits units
    set w $stage_w

    # rails, wells, buses
    rails $w $row_h
    r nwell 0 $::nwell_y $w $row_h
    hwire m2 0 $w $y_vbn 0.3
    hwire m2 0 $w $y_vbq 0.3
    foreach bit $::code_lines {
        hwire m2 0 $w [c_line $bit] 0.3
        hwire m2 0 $w [cb_line $bit] 0.3
    }

    # starve devices: sources to the rails, drains to the p and n bars
    mos p $mpt_x $pb $mpt_w $mpt_l $mpt_m
    mos n $mpt_x $nb $mnt_w $mnt_l $mnt_m
    set gl [gate $mpt_x $mpt_l 0]
    r poly $gl [expr {$pt + 0.13}] [expr {[gate $mpt_x $mpt_l [expr {$mpt_m - 1}]] + $mpt_l}] [expr {$pt + 0.6}]
    r poly $gl [expr {$nb - 0.6}] [expr {[gate $mpt_x $mnt_l [expr {$mnt_m - 1}]] + $mnt_l}] [expr {$nb - 0.13}]
    for {set i 0} {$i <= $mpt_m} {incr i} {
        set cx [col $mpt_x $mpt_l $i]
        if {$i % 2 == 0} {
            strap $cx $pt [expr {$row_h - 0.35}]
        } else {
            strap $cx $y_pbar $pb
            if {$i < $mpt_m} {
                pcon $cx $y_vbq
                via1 $cx $y_vbq
            }
        }
    }
    for {set i 0} {$i <= $mnt_m} {incr i} {
        set cx [col $mpt_x $mnt_l $i]
        if {$i % 2 == 0} {
            strap $cx 0.35 $nb
        } else {
            strap $cx $nt $y_nbar
            if {$i < $mnt_m} {
                pcon $cx $y_vbn
                via1 $cx $y_vbn
            }
        }
    }

    # switches: p | x | p | x | p over n | x | n | x | n, gates joined to the input a
    set nf $switch_fingers
    set ps [expr {double($mps_w) / $nf}]
    set ns [expr {double($mns_w) / $nf}]
    mos p $mps_x $pb $ps 0.15 $nf
    mos n $mps_x [expr {$nt - $ns}] $ns 0.15 $nf
    set left [col $mps_x 0.15 0]
    set mid [col $mps_x 0.15 1]
    set right [col $mps_x 0.15 $nf]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [gate $mps_x 0.15 $i]
        r poly $gx $nt [expr {$gx + 0.15}] $pb
    }
    r poly [expr {$left - 0.135}] [expr {$y_a - 0.165}] [expr {[gate $mps_x 0.15 [expr {$nf - 1}]] + 0.15}] [expr {$y_a + 0.165}]
    pcon $left $y_a
    hwire m1 0 [expr {$left + 0.13}] $y_a 0.3

    # strap the x columns onto the x line
    for {set i 1} {$i < $nf} {incr i 2} {
        set cx [col $mps_x 0.15 $i]
        strap $cx $nt $pb
        via1 $cx $y_x
    }

    # p and n bars, the far sources by m2 jumpers
    hwire m1 [expr {[col $mpt_x $mpt_l 1] - 0.115}] [expr {$left + 0.13}] $y_pbar 0.4
    hwire m1 [expr {[col $mpt_x $mnt_l 1] - 0.115}] [expr {$left + 0.13}] $y_nbar 0.4
    for {set i 0} {$i <= $nf} {incr i 2} {
        set cx [col $mps_x 0.15 $i]
        strap $cx $y_pbar $pb
        strap $cx $nt $y_nbar
        via1 $cx $y_pbar
        via1 $cx $y_nbar
    }
    foreach y [list $y_pbar $y_nbar] {
        hwire m2 [expr {$left - 0.16}] [expr {$right + 0.16}] $y 0.26
    }

    # units on x
    for {set k 0} {$k < $units} {incr k} {
        set u [expr {$unit_x0 + $k * $unit_pitch}]
        box 0 0 0 0
        getcell dl_unit child 0 0 parent [um $u] 0
        set bit [lindex $unit_bits $k]
        if {$bit ne "s"} {
            set gx [expr {$u + [unit_gate_x]}]
            via1 $gx [c_line $bit]
            via1 $gx [cb_line $bit]
        }
    }
    set xend [expr {$unit_x0 + $units * $unit_pitch}]

    # strap the plates of each group on m3, below the MIMs and clear of the
    # top-plate m4
    set first 0
    for {set k 1} {$k <= $units} {incr k} {
        set bit [lindex $unit_bits $first]
        if {$k < $units && [lindex $unit_bits $k] eq $bit} { continue }
        if {$k - $first > 1} {
            set x0 [expr {$unit_x0 + $first * $unit_pitch + $::unit_cap_x - 0.14}]
            set x1 [expr {$unit_x0 + ($k - 1) * $unit_pitch + $::unit_cap_x + $::unit_mim + 0.14}]
            r m3 $x0 [expr {$::unit_b_y - 0.17}] $x1 [expr {$::unit_b_y + 0.17}]
        }
        set first $k
    }

    # first restoring inverter x -> z, gate from the x line
    mos p $mpr_x $pb $mpr_w 0.15 1
    mos n $mpr_x [expr {$nt - $mnr_w}] $mnr_w 0.15 1
    set rl [col $mpr_x 0.15 0]
    set rr [col $mpr_x 0.15 1]
    set gx [gate $mpr_x 0.15 0]
    r poly $gx $nt [expr {$gx + 0.15}] $pb
    r poly [expr {$rl - 0.135}] [expr {$y_x - 0.165}] [expr {$gx + 0.15}] [expr {$y_x + 0.165}]
    pcon $rl $y_x
    via1 $rl $y_x
    hwire m2 $mid [expr {$rl + 0.16}] $y_x 0.3
    strap $rl [expr {$pb + $mpr_w}] [expr {$row_h - 0.35}]
    strap $rl 0.35 [expr {$nt - $mnr_w}]
    strap $rr $nt $pb

    # second restoring inverter z -> y, output to the right edge
    mos p $mpb_x $pb $mpb_w 0.15 1
    mos n $mpb_x [expr {$nt - $mnb_w}] $mnb_w 0.15 1
    set bl [col $mpb_x 0.15 0]
    set br [col $mpb_x 0.15 1]
    set gx [gate $mpb_x 0.15 0]
    r poly $gx $nt [expr {$gx + 0.15}] $pb
    r poly [expr {$bl - 0.135}] [expr {$y_z - 0.165}] [expr {$gx + 0.15}] [expr {$y_z + 0.165}]
    pcon $bl $y_z
    hwire m1 [expr {$rr - 0.115}] [expr {$bl + 0.13}] $y_z 0.3
    strap $bl [expr {$pb + $mpb_w}] [expr {$row_h - 0.35}]
    strap $bl 0.35 [expr {$nt - $mnb_w}]
    strap $br $nt $pb
    hwire m1 [expr {$br - 0.115}] $w $y_a 0.3

    # VSS m4 over the MIM top plates, down to an m3 strap on the VSS rail
    set m4_y0 [expr {$::unit_cap_y - 0.2}]
    set m4_y1 [expr {$::unit_cap_y + $::unit_mim + 0.2}]
    r m4 [expr {$unit_x0 + 0.2}] $m4_y0 [expr {$xend - 0.5}] $m4_y1
    r m4 [expr {$unit_x0 + 0.2}] 0 [expr {$unit_x0 + 1.2}] $m4_y1
    r m3 0 0 $w 0.7
    r m3 0 [expr {$row_h - 0.7}] $w $row_h
    via3 [expr {$unit_x0 + 0.7}] 0.35
    for {set x 1.0} {$x < $w - 0.5} {set x [expr {$x + 2.5}]} {
        stack13 $x 0.35
        stack13 $x [expr {$row_h - 0.35}]
    }
}

puts "delay_line: drawing dl_stage"
cellname rename (UNNAMED) dl_stage
load dl_stage
draw_stage

# Periphery channel tracks: each net's m2 track is drawn over the span of its vias
proc track {i} { return [expr {7.3 + 0.55 * $i}] }
set track_of [dict create]
set track_x [dict create]
proc on_track {net x} {
    dict lappend ::track_x $net $x
    set y [dict get $::track_of $net]
    via1 $x $y
    return $y
}
proc draw_tracks {} {
    dict for {net xs} $::track_x {
        set xs [lsort -real $xs]
        hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] [dict get $::track_of $net] 0.3
    }
    set ::track_x [dict create]
}
set y_inv_pc 10.0
set y_pgate 10.0
set y_ngate 7.2

# Fingers for a width: at most 5 um each
proc fingers {w} { return [expr {int(ceil($w / 5.0 - 1e-9))}] }

# Inverter, gates shared through the channel; input and output on m2 tracks
proc inv {x0 pw nw nf in out} {
    global nt pb row_h y_inv_pc
    set pf [expr {double($pw) / $nf}]
    set nf_w [expr {double($nw) / $nf}]
    mos p $x0 $pb $pf 0.15 $nf
    mos n $x0 [expr {$nt - $nf_w}] $nf_w 0.15 $nf
    for {set i 0} {$i < $nf} {incr i} {
        set gx [gate $x0 0.15 $i]
        r poly $gx $nt [expr {$gx + 0.15}] $pb
    }
    set c0 [col $x0 0.15 0]
    r poly [expr {$c0 - 0.135}] [expr {$y_inv_pc - 0.165}] [expr {[gate $x0 0.15 [expr {$nf - 1}]] + 0.15}] [expr {$y_inv_pc + 0.165}]
    pcon $c0 $y_inv_pc
    if {$in ne ""} {
        set y [on_track $in $c0]
        r m1 [expr {$c0 - 0.13}] [expr {$y - 0.16}] [expr {$c0 + 0.13}] $y_inv_pc
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [col $x0 0.15 $i]
        if {$i % 2 == 0} {
            strap $cx [expr {$pb + $pf}] [expr {$row_h - 0.35}]
            strap $cx 0.35 [expr {$nt - $nf_w}]
        } else {
            strap $cx $nt $pb
            if {$out ne ""} { on_track $out $cx }
        }
    }
    return [expr {$x0 + [devwidth 0.15 $nf]}]
}

# Single transistor, sources to its rail (or to an m1 bar at y src),
# gate and drain to m2 tracks
proc fet {type x0 w l nf g d {src ""}} {
    global nt pb row_h y_pgate y_ngate
    if {$type eq "p"} {
        set y0 $pb; set y1 [expr {$pb + $w}]; set inner $pb; set outer $y1
        set rail [expr {$row_h - 0.35}]; set gy $y_pgate
        r poly [expr {[col $x0 $l 0] - 0.135}] [expr {$pb - 0.55}] [expr {[gate $x0 $l [expr {$nf - 1}]] + $l}] [expr {$pb - 0.13}]
    } else {
        set y0 [expr {$nt - $w}]; set y1 $nt; set inner $nt; set outer $y0
        set rail 0.35; set gy $y_ngate
        r poly [expr {[col $x0 $l 0] - 0.135}] [expr {$nt + 0.13}] [expr {[gate $x0 $l [expr {$nf - 1}]] + $l}] [expr {$nt + 0.55}]
    }
    mos $type $x0 $y0 $w $l $nf
    if {$src ne ""} { set rail $src }
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [col $x0 $l $i]
        if {$i % 2 == 0} {
            strap $cx [expr {min($outer, $rail)}] [expr {max($outer, $rail)}]
            if {$i < $nf} {
                pcon $cx $gy
                if {$g ne ""} {
                    set y [on_track $g $cx]
                    r m1 [expr {$cx - 0.13}] [expr {min($gy, $y) - 0.16}] [expr {$cx + 0.13}] [expr {max($gy, $y) + 0.16}]
                }
            }
        } else {
            set y [dict get $::track_of $d]
            strap $cx [expr {min($inner, $y)}] [expr {max($inner, $y)}]
            on_track $d $cx
        }
    }
    if {$src ne ""} { hwire m1 [expr {[col $x0 $l 0] - 0.115}] [expr {[col $x0 $l $nf] + 0.115}] $src 0.4 }
    return [expr {$x0 + [devwidth $l $nf]}]
}

# Poly resistor along x, lower left at (x, y); returns the two head centres.
# Magic extracts the body 0.16 um longer than drawn, so that much is taken off.
proc poly_res {x y w l} {
    set h 2.16
    set l [expr {$l - 0.16}]
    r xpc $x $y [expr {$x + $h}] [expr {$y + $w}]
    r xhrpoly [expr {$x + $h}] $y [expr {$x + $h + $l}] [expr {$y + $w}]
    r xpc [expr {$x + $h + $l}] $y [expr {$x + 2 * $h + $l}] [expr {$y + $w}]
    set ends {}
    foreach hx [list $x [expr {$x + $h + $l}]] {
        r li $hx $y [expr {$hx + $h}] [expr {$y + $w}]
        r mcon [expr {$hx + 0.2}] [expr {$y + 0.2}] [expr {$hx + $h - 0.2}] [expr {$y + $w - 0.2}]
        r m1 [expr {$hx + 0.1}] [expr {$y + 0.1}] [expr {$hx + $h - 0.1}] [expr {$y + $w - 0.1}]
        lappend ends [expr {$hx + $h / 2.0}]
    }
    return $ends
}

# ---- delay_line: periphery row at the bottom, four rows of four stages ----
cellname rename (UNNAMED) delay_line
load delay_line

set drv_pitch 3.2
set bus_w [expr {8 * $drv_pitch + 1.9}]
set rows_x0 [expr {$bus_w + 1.5}]
set x_left [expr {$rows_x0 - 1.0}]
set row_stages 4
set row_end [expr {$rows_x0 + $row_stages * $stage_w}]
set x_right [expr {$row_end + 0.8}]
set x_vbn [expr {$row_end + 1.8}]
set x_vbq [expr {$row_end + 2.8}]
set top_y [expr {4 * $row_pitch + $row_h}]

# Stage n (1..16): row base y, cell origin x and mirror flag.  Rows snake
# from the top: stages 1-4 left to right, 5-8 back, and so on.
proc stage_place {n} {
    set group [expr {($n - 1) / $::row_stages}]
    set i [expr {($n - 1) % $::row_stages}]
    set base [expr {(4 - $group) * $::row_pitch}]
    if {$group % 2 == 0} {
        return [list $base [expr {$::rows_x0 + $i * $::stage_w}] 0]
    }
    return [list $base [expr {$::rows_x0 + ($::row_stages - $i) * $::stage_w}] 1]
}

# Slot 16's code bit of stage n, from the pair table
proc slot_bit {n} {
    set entry [lindex $::slot_bits [expr {($n - 1) / 2}]]
    if {[llength $entry] == 1} { return $entry }
    return [lindex $entry [expr {($n - 1) % 2}]]
}

# Place the stages and their slot 16 vias
puts "delay_line: placing 16 stages, [format %.2f $stage_w] um each"
set gate16 [expr {$unit_x0 + ($units - 1) * $unit_pitch + [unit_gate_x]}]
for {set n 1} {$n <= 16} {incr n} {
    lassign [stage_place $n] base x0 flip
    box 0 0 0 0
    if {$flip} {
        getcell dl_stage h child 0 0 parent [um $x0] [um $base]
        set gx [expr {$x0 - $gate16}]
    } else {
        getcell dl_stage child 0 0 parent [um $x0] [um $base]
        set gx [expr {$x0 + $gate16}]
    }
    set bit [slot_bit $n]
    if {$bit eq "off"} {
        r m1 [expr {$gx - 0.13}] [expr {$base + 0.35}] [expr {$gx + 0.13}] [expr {$base + [c_line 7]}]
        r m1 [expr {$gx - 0.13}] [expr {$base + [cb_line 7]}] [expr {$gx + 0.13}] [expr {$base + $row_h - 0.35}]
    } else {
        via1 $gx [expr {$base + [c_line $bit]}]
        via1 $gx [expr {$base + [cb_line $bit]}]
    }
}

# Row buses: code lines out to the driver column, bias lines to the right
for {set row 1} {$row <= 4} {incr row} {
    set base [expr {$row * $row_pitch}]
    foreach bit $code_lines {
        hwire m2 0.3 $rows_x0 [expr {$base + [c_line $bit]}] 0.3
        hwire m2 0.3 $rows_x0 [expr {$base + [cb_line $bit]}] 0.3
    }
    hwire m2 $row_end [expr {$x_vbn + 0.2}] [expr {$base + $y_vbn}] 0.3
    hwire m2 $row_end [expr {$x_vbq + 0.2}] [expr {$base + $y_vbq}] 0.3
    via2 $x_vbn [expr {$base + $y_vbn}]
    via2 $x_vbq [expr {$base + $y_vbq}]
}

# Row to row hops of the chain, and the chain's ends
proc hop {x y_from y_to x_from x_to} {
    hwire m1 [expr {min($x, $x_from)}] [expr {max($x, $x_from)}] $y_from 0.3
    hwire m1 [expr {min($x, $x_to)}] [expr {max($x, $x_to)}] $y_to 0.3
    stack13 $x $y_from
    stack13 $x $y_to
    r m3 [expr {$x - 0.15}] [expr {min($y_from, $y_to)}] [expr {$x + 0.15}] [expr {max($y_from, $y_to)}]
}
set row_a [expr {4 * $row_pitch}]
hop $x_right [expr {4 * $row_pitch + $y_a}] [expr {3 * $row_pitch + $y_a}] $row_end $row_end
hop $x_left [expr {3 * $row_pitch + $y_a}] [expr {2 * $row_pitch + $y_a}] $rows_x0 $rows_x0
hop $x_right [expr {2 * $row_pitch + $y_a}] [expr {1 * $row_pitch + $y_a}] $row_end $row_end
hwire m1 $x_left $rows_x0 [expr {$row_pitch + $y_a}] 0.3
stack13 $x_left [expr {$row_pitch + $y_a}]
r m3 [expr {$x_left - 0.15}] [track 0] [expr {$x_left + 0.15}] [expr {$row_pitch + $y_a}]
hwire m1 [expr {$rows_x0 - 0.8}] $rows_x0 [expr {$row_a + $y_a}] 0.3

# Periphery row
puts "delay_line: drawing the code drivers, output stage and bias"
set periph_w [expr {$x_vbq + 1.0}]
rails $periph_w $row_h
r nwell 0 $nwell_y $periph_w $row_h

# Code drivers: cbK = not codeK, cK = not cbK, each output straight up its bus
for {set bit 0} {$bit < 8} {incr bit} {
    set xd [expr {0.5 + $bit * $drv_pitch}]
    dict set track_of cb$bit [track 0]
    dict set track_of c$bit [track 1]
    set pw [lindex $mdp_w $bit]
    inv $xd $pw [lindex $mdn_w $bit] [expr {$pw > 2 ? 2 : 1}] "" cb$bit
    set pw [lindex $mep_w $bit]
    inv [expr {$xd + 1.6}] $pw [lindex $men_w $bit] [expr {$pw > 2 ? 2 : 1}] cb$bit c$bit
    foreach net [list cb$bit c$bit] x [list [col $xd 0.15 1] [col [expr {$xd + 1.6}] 0.15 1]] {
        set y [dict get $track_of $net]
        via2 $x $y
        if {$net eq "cb$bit"} { set line cb_line } else { set line c_line }
        r m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {4 * $row_pitch + [$line $bit]}]
        for {set row 1} {$row <= 4} {incr row} { via2 $x [expr {$row * $row_pitch + [$line $bit]}] }
    }
    box [um [col $xd 0.15 0]] [um $y_inv_pc] [um [col $xd 0.15 0]] [um $y_inv_pc]
    label code$bit c m1
}
draw_tracks

# Output stage: transmission gate s -> a under the chain's end, then inverters
foreach {net i} {s 0 a 1 b 2 out 3 outb 4} { dict set track_of $net [track $i] }
set x_tg [expr {$x_left - 0.145}]
mos p $x_tg $pb $mtp_w 0.15 1
mos n $x_tg [expr {$nt - $mtn_w}] $mtn_w 0.15 1
set gx [expr {[gate $x_tg 0.15 0] + 0.075}]
set y_tn [expr {$nt - $mtn_w - 0.4}]
set y_tp [expr {$pb + $mtp_w + 0.4}]
r poly [expr {$gx - 0.075}] [expr {$y_tn - 0.165}] [expr {$gx + 0.075}] [expr {$nt + 0.13}]
r poly [expr {$gx - 0.075}] [expr {$pb - 0.13}] [expr {$gx + 0.075}] [expr {$y_tp + 0.165}]
pcon $gx $y_tn
pcon $gx $y_tp
foreach {y tie rail} [list $y_tn [expr {$x_tg - 0.5}] [expr {$row_h - 0.35}] $y_tp [expr {$x_tg - 1.0}] 0.35] {
    hwire m1 [expr {$tie - 0.13}] $gx $y 0.32
    via1 $tie $y
    via1 $tie $rail
    r m2 [expr {$tie - 0.13}] [expr {min($y, $rail)}] [expr {$tie + 0.13}] [expr {max($y, $rail)}]
}
strap $x_left $nt $pb
strap [col $x_tg 0.15 1] $nt $pb
via2 $x_left [track 0]
on_track s $x_left
on_track a [col $x_tg 0.15 1]
set x [expr {$x_tg + [devwidth 0.15 1] + 0.6}]
set x [expr {[inv $x $mip_w $min_w [fingers $mip_w] s b] + 0.5}]
set x [expr {[inv $x $mop_w $mon_w [fingers $mop_w] b out] + 0.5}]
set x [expr {[inv $x $mobp_w $mobn_w [fingers $mobp_w] a outb] + 0.5}]
set x [expr {[inv $x $mxp1_w $mxn1_w 1 out outb] + 0.5}]
set x [expr {[inv $x $mxp2_w $mxn2_w 1 outb out] + 0.5}]
foreach net {out outb} {
    set xs [lsort -real [dict get $track_x $net]]
    box [um [lindex $xs end]] [um [dict get $track_of $net]] [um [lindex $xs end]] [um [dict get $track_of $net]]
    label $net c m2
}
draw_tracks

# Bias: PMOS mirrors, then the NMOS side, then R1
foreach {net i} {vbn 0 vbq 1 vbp 2 g1 3 st 4} { dict set track_of $net [track $i] }
set x [expr {$x + 1.0}]
set x [expr {[fet p $x [expr {$mb5_w / [fingers $mb5_w]}] $mb34_l [expr {[fingers $mb5_w] * $mb5_m}] vbp vbn] + $gap}]
set x [expr {[fet p $x [expr {$mb3_w / [fingers $mb3_w]}] $mb34_l [fingers $mb3_w] vbp vbp] + $gap}]
set x [expr {[fet p $x [expr {$mb4_w / [fingers $mb4_w]}] $mb34_l [fingers $mb4_w] vbp g1] + $gap}]
set x [expr {[fet p $x [expr {$mb8_w / [fingers $mb8_w]}] $mb34_l [expr {[fingers $mb8_w] * $mb8_m}] vbq vbq] + $gap}]
set x_ms1 $x
set x [expr {[fet p $x $ms1_w $ms1_l 1 "" st] + 1.0}]
r m1 [expr {[col $x_ms1 $ms1_l 0] - 0.13}] 0.35 [expr {[col $x_ms1 $ms1_l 0] + 0.13}] $y_pgate
set x [expr {[fet n $x $mb6_w $mb67_l $mb6_m vbn vbn] + $gap}]
set x [expr {[fet n $x $mb7_w $mb67_l $mb7_m vbn vbq] + $gap}]
set x [expr {[fet n $x $mb1_w $mb1_l 1 g1 g1] + $gap}]
set x [expr {[fet n $x $ms3_w 0.15 1 g1 st] + $gap}]
set x [expr {[fet n $x $ms2_w $ms2_l 1 st vbp] + $gap}]
set y_nr 2.3
set x_mb2 $x
set x [expr {[fet n $x $mb2_w $mb2_l $mb2_m g1 vbp $y_nr] + 0.6}]
lassign [poly_res $x 1.0 $r1_w $r1_l] r1_a r1_b
hwire m1 [expr {$x_mb2 + 0.1}] [expr {$r1_a + 0.5}] $y_nr 0.4
r m1 [expr {$r1_a - 0.5}] 1.1 [expr {$r1_a + 0.5}] [expr {$y_nr + 0.2}]
r m1 [expr {$r1_b - 0.5}] 0.35 [expr {$r1_b + 0.5}] 1.9
on_track vbn $x_vbn
on_track vbq $x_vbq
foreach xv [list $x_vbn $x_vbq] {
    via2 $xv [track [expr {$xv == $x_vbn ? 0 : 1}]]
}
draw_tracks
r m3 [expr {$x_vbn - 0.15}] [track 0] [expr {$x_vbn + 0.15}] [expr {4 * $row_pitch + $y_vbn}]
r m3 [expr {$x_vbq - 0.15}] [expr {$row_pitch - 3.7 - $cb_size}] [expr {$x_vbq + 0.15}] [expr {4 * $row_pitch + $y_vbq}]

# Decoupling under the empty end of the periphery row, their capm 1.5 um
# below the first stage row's m3.  XCB2 (VDD over vbq) keeps clear of the
# VSS strap's m3 and reaches the VDD strap below the row; XCB1 (vbn over VSS)
# takes VSS from the rail at its left edge and vbn from the bias track.
set cap_y [expr {$row_pitch - 1.5 - $cb_size}]
set x_cb2 [expr {$row_end - 4.0 - $cb_size}]
mim $x_cb2 $cap_y $cb_size $cb_size
r m3 [expr {$x_cb2 - 0.14}] [expr {$cap_y - 2.2}] [expr {$x_cb2 + $cb_size + 0.14}] $cap_y
r m3 [expr {$x_cb2 + $cb_size}] [expr {$cap_y - 2.2}] [expr {$x_vbq + 0.15}] [expr {$cap_y - 1.5}]
r m4 [expr {$x_cb2 + $cb_size}] [expr {$cap_y - 0.1}] [expr {$row_end - 0.1}] [expr {$cap_y + 2.4}]
set x_cb1 [expr {$x_cb2 - 2.5 - $cb_size}]
mim $x_cb1 $cap_y $cb_size $cb_size
r m3 [expr {$x_cb1 - 1.3}] [expr {$cap_y - 0.14}] $x_cb1 [expr {$cap_y + $cb_size + 0.14}]
stack13 [expr {$x_cb1 - 0.8}] 0.35
r m4 [expr {$x_cb1 - 3.2}] [expr {[track 0] - 0.35}] $x_cb1 [expr {[track 0] + 0.35}]
set xv [expr {$x_cb1 - 2.9}]
via3 $xv [track 0]
r m3 [expr {$xv - 0.3}] [expr {[track 0] - 0.25}] [expr {$xv + 0.3}] [expr {[track 0] + 0.25}]
via2 $xv [track 0]

# Supply straps on m4 at both ends of the rows, down to every rail
foreach {x0 net} [list [expr {$rows_x0 + 0.1}] VSS [expr {$rows_x0 + 1.5}] VDD \
                      [expr {$row_end - 2.5}] VSS [expr {$row_end - 1.1}] VDD] {
    set y0 [expr {$net eq "VDD" && $x0 > $rows_x0 + 2 ? $cap_y - 0.1 : 0}]
    r m4 $x0 $y0 [expr {$x0 + 1.0}] $top_y
    set xc [expr {$x0 + 0.5}]
    set off [expr {$net eq "VDD" ? $row_h - 0.35 : 0.35}]
    stack13 $xc $off
    r m3 [expr {$xc - 0.3}] [expr {$off - 0.25}] [expr {$xc + 0.3}] [expr {$off + 0.25}]
    for {set row 0} {$row <= 4} {incr row} { via3 $xc [expr {$row * $row_pitch + $off}] }
    box [um $xc] [um [expr {$top_y - 1}]] [um $xc] [um [expr {$top_y - 1}]]
    label $net c m4
}

# Port and probe labels
proc mark {name layer x y} { box [um $x] [um $y] [um $x] [um $y]; label $name c $layer }
mark in m1 [expr {$rows_x0 - 0.6}] [expr {$row_a + $y_a}]
mark y4 m3 $x_right [expr {3.5 * $row_pitch + $y_a}]
mark y8 m3 $x_left [expr {2.5 * $row_pitch + $y_a}]
mark y12 m3 $x_right [expr {1.5 * $row_pitch + $y_a}]

# Probes inside a row sit where two stages abut, on a piece of top-cell m1
foreach n {2 6 10 14} {
    lassign [stage_place $n] base x0 flip
    set x [expr {$flip ? $x0 - $stage_w : $x0 + $stage_w}]
    hwire m1 [expr {$x - 0.3}] [expr {$x + 0.3}] [expr {$base + $y_a}] 0.3
    mark y$n m1 $x [expr {$base + $y_a}]
}

# GDS out
select top cell
file mkdir build/layout
gds write build/layout/delay_line.gds
lassign [box values] x0 y0 x1 y1
set scale [cif scale out]
puts [format "delay_line: %.1f x %.1f um, wrote build/layout/delay_line.gds" [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}]]
quit -noprompt
