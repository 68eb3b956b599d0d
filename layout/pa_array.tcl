# Output array pa_array from the kit's sg13g2 generators (make layout runs it in Magic)

set output build/layout/pa_array.gds

# sizes
set slices 31
set pitch 14.0
set finger 10.0
set nmos_fingers 5
set pmos_fingers 13
set decap_finger 20.0
set decap_length 1.0
set decap_fingers 6
set cap_side 11.55
set keeper_n_finger 5.0
set keeper_n_fingers 2
set keeper_p_finger 3.0
set keeper_p_fingers 2
set isolation_width 4.0
set isolation_height 7.2

proc um {value} {return "${value}um"}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc mark {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
}

# source and drain column centres of a device at xc with n fingers of length l
proc columns {xc n l} {
    set step [expr {$l + 0.38}]
    set first [expr {$xc - $n * $step / 2.0}]
    set list {}
    for {set k 0} {$k <= $n} {incr k} {lappend list [expr {$first + $k * $step}]}
    return $list
}

# via2 on every other column (parity 0 or 1), or on all of them
proc strap {cols parity y1 y2} {
    set k 0
    foreach c $cols {
        if {$parity eq "all" || $k % 2 == $parity} {
            rect via2 [expr {$c - 0.1}] $y1 [expr {$c + 0.1}] $y2
        }
        incr k
    }
}

# gate bar, from column x1 to x2 at height ybar, out to a metal4 track at xt
proc gate_stub {x1 x2 ybar xt} {
    set y1 [expr {$ybar - 0.145}]
    set y2 [expr {$ybar + 0.145}]
    rect m2 [expr {min($xt - 0.25, $x1)}] $y1 [expr {max($xt + 0.25, $x2)}] $y2
    rect via2 [expr {$xt - 0.25}] [expr {$ybar - 0.25}] [expr {$xt + 0.25}] [expr {$ybar + 0.25}]
    rect via3 [expr {$xt - 0.25}] [expr {$ybar - 0.25}] [expr {$xt + 0.25}] [expr {$ybar + 0.25}]
}

# tap strip: contacts inside, with diffusion and metal1 grown around them, because Magic
# puts the cuts on a fixed grid and may leave them at the edge of a strip that is just wide enough
proc tap {type x1 y1 x2 y2} {
    rect $type [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect ${type}c $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# via stack from a metal3 rail up to TopMetal2
proc supply_stack {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.42}] [expr {$y1 + 0.42}] [expr {$x2 - 0.42}] [expr {$y2 - 0.42}]
    rect via6 [expr {$x1 + 0.05}] [expr {$y1 + 0.3}] [expr {$x2 - 0.05}] [expr {$y2 - 0.3}]
}

# devices, generated once
# Each column's via1 covers only the half where its strap lands, which keeps the
# switch-node metal short beside the neighbouring columns.
set switch {w $finger l 0.13 conn_gates 1 guard 0 doports 0}
set nmos_up [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}[subst $switch] nf $nmos_fingers viadrn -48 viasrc +48]
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}[subst $switch] nf $nmos_fingers viadrn +48 viasrc -48]
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}[subst $switch] nf $pmos_fingers viadrn +48 viasrc -48]
# The generator runs the vias of a long gate into the gate bar's spacing, so they cover 90% of the finger.
set decap [magic::gencell_makecell sg13g2::sg13_lv_nmos w $decap_finger l $decap_length nf $decap_fingers conn_gates 1 guard 0 doports 0 viasrc 90 viadrn 90]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side doports 0]
set keeper_n [magic::gencell_makecell sg13g2::sg13_lv_pmos w $keeper_n_finger l 0.13 nf $keeper_n_fingers conn_gates 1 guard 0 doports 0 viadrn +48 viasrc -48]
set keeper_p [magic::gencell_makecell sg13g2::sg13_lv_nmos w $keeper_p_finger l 0.13 nf $keeper_p_fingers conn_gates 1 guard 0 doports 0 viadrn +48 viasrc -48]

cellname create pa_array
load pa_array
select top cell

# heights in the slot, from the bottom edge up
set half [expr {$finger / 2.0}]
set decap_half [expr {$decap_finger / 2.0}]
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set vdd_rail {0 2.5}
set decap_y [expr {3.2 + $decap_half + 0.37}]
set vss_rail [list [expr {$decap_y + $decap_half + 0.73}] [expr {$decap_y + $decap_half + 3.73}]]
set mn1_y [expr {[lindex $vss_rail 1] + 0.6 + $half + 0.37}]
set mn2_y [expr {$mn1_y + 2 * ($half + 0.37) + 0.46}]
set mp2_y [expr {$mn2_y + 2 * ($half + 0.37) + 1.86}]
set mp1_y [expr {$mp2_y + 2 * ($half + 0.37) + 0.46}]
set vdd2_rail [list [expr {$mp1_y + $half + 0.83}] [expr {$mp1_y + $half + 3.83}]]
set tab_y [expr {[lindex $vdd2_rail 1] - 0.6}]
set cap_y [expr {$tab_y + 1.8 + $cap_half}]

# metal4 tracks, from the slot's left edge
set gn_x 1.0
set vdd_x 2.0
set gp_x 12.5
set keeper_vdd_x 9.0

# One slot: the cascoded inverter, its cascode-gate decap and its capacitor unit.
# gn and gp name the gate pins; an empty name ties the gate off, as in the dummy slot.
proc slice {x gn gp} {
    global nmos_up nmos pmos decap cap finger half decap_half decap_finger decap_length decap_fingers
    global nmos_fingers pmos_fingers pitch vdd_rail vss_rail vdd2_rail decap_y mn1_y mn2_y mp2_y mp1_y
    global tab_y cap_y gn_x vdd_x gp_x
    global keeper_n keeper_p keeper_n_finger keeper_n_fingers keeper_p_finger keeper_p_fingers
    global keeper_vdd_x isolation_width isolation_height
    set xc [expr {$x + $pitch / 2.0}]

    place $decap $xc $decap_y
    place $nmos_up $xc $mn1_y
    place $nmos $xc $mn2_y
    place $pmos $xc $mp2_y
    place $pmos $xc $mp1_y
    place $cap $xc $cap_y

    set dcols [columns $xc $decap_fingers $decap_length]
    set ncols [columns $xc $nmos_fingers 0.13]
    set pcols [columns $xc $pmos_fingers 0.13]
    set dx1 [expr {[lindex $dcols 0] - 0.15}]
    set dx2 [expr {[lindex $dcols end] + 0.15}]
    set nx1 [expr {[lindex $ncols 0] - 0.15}]
    set nx2 [expr {[lindex $ncols end] + 0.15}]
    set px1 [expr {[lindex $pcols 0] - 0.15}]
    set px2 [expr {[lindex $pcols end] + 0.15}]
    set lo [expr {$half - 0.3}]
    set dlo [expr {0.8 * $decap_half}]

    # decap: every column to VSS, gate from below to VDD
    strap $dcols all [expr {$decap_y - $dlo}] [expr {$decap_y + $dlo}]
    rect m3 $dx1 [expr {$decap_y - $dlo - 0.05}] $dx2 [lindex $vss_rail 0]
    gate_stub [lindex $dcols 0] [lindex $dcols end] [expr {$decap_y - $decap_half - 0.22}] [expr {$x + $vdd_x}]

    # Mn1 from VSS to nmid, Mn2 from nmid to out
    strap $ncols 1 [expr {$mn1_y - $lo}] [expr {$mn1_y - 0.35}]
    rect m3 $nx1 [lindex $vss_rail 1] $nx2 [expr {$mn1_y - 0.25}]
    strap $ncols 0 [expr {$mn1_y + 0.35}] [expr {$mn1_y + $lo}]
    strap $ncols 0 [expr {$mn2_y - $lo}] [expr {$mn2_y - 0.35}]
    rect m3 $nx1 [expr {$mn1_y + 0.25}] $nx2 [expr {$mn2_y - 0.25}]
    strap $ncols 1 [expr {$mn2_y + 0.35}] [expr {$mn2_y + $lo}]

    # Mp2 from out to pmid, Mp1 from pmid to VDD2
    strap $pcols 0 [expr {$mp2_y - $lo}] [expr {$mp2_y - 0.35}]
    rect m3 $nx1 [expr {$mn2_y + 0.25}] $nx2 [expr {$mp2_y - 0.25}]
    rect m3 $px1 [expr {$mp2_y - $lo - 0.05}] $px2 [expr {$mp2_y - 0.25}]
    strap $pcols 1 [expr {$mp2_y + 0.35}] [expr {$mp2_y + $lo}]
    strap $pcols 0 [expr {$mp1_y - $lo}] [expr {$mp1_y - 0.35}]
    rect m3 $px1 [expr {$mp2_y + 0.25}] $px2 [expr {$mp1_y - 0.25}]
    strap $pcols 1 [expr {$mp1_y + 0.35}] [expr {$mp1_y + $lo}]
    rect m3 $px1 [expr {$mp1_y + 0.25}] $px2 [lindex $vdd2_rail 0]

    # cascode gates to the VDD track, which lands on the VDD rail
    set bar [expr {$half + 0.22}]
    gate_stub [lindex $ncols 0] [lindex $ncols end] [expr {$mn2_y + $bar}] [expr {$x + $vdd_x}]
    gate_stub [lindex $pcols 0] [lindex $pcols end] [expr {$mp2_y - $bar}] [expr {$x + $vdd_x}]
    set t [expr {$x + $vdd_x}]
    rect m4 [expr {$t - 0.25}] [lindex $vdd_rail 0] [expr {$t + 0.25}] [expr {$mp2_y - $bar + 0.25}]
    rect via3 [expr {$t - 0.25}] 0.2 [expr {$t + 0.25}] [expr {[lindex $vdd_rail 1] - 0.2}]

    # switch node up to the capacitor's bottom plate
    set top_of_out [expr {$tab_y + 1.9}]
    rect via3 [expr {$xc - 0.8}] [expr {$mn2_y + $half + 0.6}] [expr {$xc + 0.8}] [expr {$mp2_y - $half - 0.6}]
    rect m4 [expr {$xc - 1.0}] [expr {$mn2_y + $half + 0.4}] [expr {$xc + 1.0}] $top_of_out
    rect m5 [expr {$xc - 2.0}] $tab_y [expr {$xc + 2.0}] [expr {$top_of_out + 0.1}]
    rect via4 [expr {$xc - 0.8}] [expr {$tab_y + 0.2}] [expr {$xc + 0.8}] [expr {$top_of_out - 0.1}]

    # Off-side keepers, left out of the dummy slot. xkn (PMOS in its own VDD n-well) pulls nmid
    # to VDD while GN is low, and xkp (NMOS in an isolated p-well on VDD) pulls pmid to VDD while GP is high.
    if {$gn ne ""} {
        # VDD track on metal4 from the VDD rail
        set t [expr {$x + $keeper_vdd_x}]
        set vdd_left [expr {$t - 0.25}]

        # xkn, its lower gate bar on the level of the Mn1 gate bar, so that one metal2 bar feeds both
        set kn_half [expr {$keeper_n_finger / 2.0}]
        set kn_x [expr {$x + 10.4}]
        set kn_y [expr {$mn1_y - $bar + $kn_half + 0.22}]
        place $keeper_n $kn_x $kn_y
        set kcols [columns $kn_x $keeper_n_fingers 0.13]
        set lo [expr {$kn_half - 0.3}]
        set y [expr {$mn1_y - $bar}]
        rect m2 [expr {$nx2 - 0.2}] [expr {$y - 0.145}] [expr {[lindex $kcols end] + 0.1}] [expr {$y + 0.145}]
        # The n-well stays under 3 um wide, or the deck grows an nBuLay under it, too close to the isolated p-well.
        rect nwell [expr {$kn_x - 1.05}] [expr {$kn_y - $kn_half - 0.41}] [expr {$kn_x + 1.75}] [expr {$kn_y + $kn_half + 0.41}]
        set y1 [expr {$kn_y - $lo}]
        set y2 [expr {$kn_y - 0.35}]
        tap ntap [expr {$kn_x + 1.05}] $y1 [expr {$kn_x + 1.35}] $y2
        foreach layer {via1 via2} {rect $layer [expr {$kn_x + 1.05}] $y1 [expr {$kn_x + 1.35}] $y2}
        strap $kcols 0 $y1 $y2
        rect m3 $vdd_left [expr {$y1 - 0.05}] [expr {$kn_x + 1.7}] [expr {$y2 + 0.05}]
        rect via3 $vdd_left [expr {$y1 + 0.1}] [expr {$t + 0.25}] [expr {$y2 - 0.1}]
        strap $kcols 1 [expr {$kn_y + 0.35}] [expr {$kn_y + $lo}]
        rect m3 [expr {$kn_x - 0.3}] [expr {$kn_y + 0.3}] [expr {$kn_x + 0.3}] [expr {$mn1_y + 1.0}]
        rect m3 [expr {$nx2 - 0.5}] [expr {$mn1_y + 0.35}] [expr {$kn_x + 0.3}] [expr {$mn1_y + 1.0}]

        # isolated p-well for xkp, its n-ring fed from the VDD2 tap between slots
        set iso_x1 [expr {$x + 9.5}]
        set iso_y1 [expr {$kn_y + $kn_half + 0.41 + 3.3}]
        set iso_x2 [expr {$iso_x1 + $isolation_width}]
        set iso_y2 [expr {$iso_y1 + $isolation_height}]
        box values [um $iso_x1] [um $iso_y1] [um $iso_x2] [um $iso_y2]
        sg13g2::deep_nwell_draw
        # The generator's ring overlaps the nBuLay by 0.365 um, and nmosi.d asks for 0.62 um.
        set ring 0.7
        rect nwell $iso_x1 $iso_y1 [expr {$iso_x1 + $ring}] $iso_y2
        rect nwell [expr {$iso_x2 - $ring}] $iso_y1 $iso_x2 $iso_y2
        rect nwell $iso_x1 $iso_y1 $iso_x2 [expr {$iso_y1 + $ring}]
        rect nwell $iso_x1 [expr {$iso_y2 - $ring}] $iso_x2 $iso_y2
        rect m1 [expr {$iso_x2 + 0.31}] $iso_y2 [expr {$iso_x2 + 0.48}] [expr {$mp2_y - $half - 1.4}]

        # xkp over its p-well tap
        set kp_half [expr {$keeper_p_finger / 2.0}]
        set kp_x [expr {($iso_x1 + $iso_x2) / 2.0}]
        set tap_y [expr {$iso_y1 + 1.45}]
        set kp_y [expr {$tap_y + 0.55 + 0.3 + $kp_half + 0.37}]
        place $keeper_p $kp_x $kp_y
        set kcols [columns $kp_x $keeper_p_fingers 0.13]
        set lo [expr {$kp_half - 0.3}]
        tap ptap [expr {$kp_x - 0.5}] $tap_y [expr {$kp_x + 0.5}] [expr {$tap_y + 0.4}]
        foreach layer {via1 via2} {rect $layer [expr {$kp_x - 0.5}] $tap_y [expr {$kp_x + 0.5}] [expr {$tap_y + 0.4}]}
        strap $kcols 0 [expr {$kp_y - $lo}] [expr {$kp_y - 0.35}]
        rect m3 $vdd_left [expr {$tap_y - 0.1}] [expr {[lindex $kcols end] + 0.3}] [expr {$kp_y - 0.3}]
        rect via3 $vdd_left $tap_y [expr {$t + 0.25}] [expr {$kp_y - 0.4}]
        rect m4 $vdd_left [lindex $vdd_rail 0] [expr {$t + 0.25}] [expr {$kp_y - 0.3}]
        rect via3 $vdd_left 0.2 [expr {$t + 0.25}] [expr {[lindex $vdd_rail 1] - 0.2}]
        strap $kcols 1 [expr {$kp_y + 0.35}] [expr {$kp_y + $lo}]
        gate_stub [lindex $kcols 0] [lindex $kcols end] [expr {$kp_y + $kp_half + 0.22}] [expr {$x + $gp_x}]

        # xkp drain up to pmid
        set up_x [expr {$kp_x - 0.3}]
        set pmid_y [expr {$mp2_y + 0.75}]
        rect m3 $up_x [expr {$kp_y + 0.3}] [expr {$kp_x + 0.3}] [expr {$pmid_y + 1.0}]
        rect m3 [expr {$up_x - 1.5}] $pmid_y [expr {$kp_x + 0.3}] [expr {$pmid_y + 1.0}]
    }

    # gate pins, or gates tied off in the dummy slot
    set t [expr {$x + $gn_x}]
    set y [expr {$mn1_y - $bar}]
    gate_stub [lindex $ncols 0] [lindex $ncols end] $y $t
    if {$gn eq ""} {
        rect m4 [expr {$t - 0.25}] [lindex $vss_rail 0] [expr {$t + 0.25}] [expr {$y + 0.25}]
        rect via3 [expr {$t - 0.25}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$t + 0.25}] [expr {[lindex $vss_rail 1] - 0.2}]
    } else {
        rect m4 [expr {$t - 0.25}] 0 [expr {$t + 0.25}] [expr {$y + 0.25}]
        mark $gn metal4 [expr {$t - 0.25}] 0 [expr {$t + 0.25}] 0.5
    }
    set t [expr {$x + $gp_x}]
    set y [expr {$mp1_y + $bar}]
    gate_stub [lindex $pcols 0] [lindex $pcols end] $y $t
    if {$gp eq ""} {
        rect m4 [expr {$t - 0.25}] [expr {$y - 0.25}] [expr {$t + 0.25}] [lindex $vdd2_rail 1]
        rect via3 [expr {$t - 0.25}] [expr {[lindex $vdd2_rail 0] + 0.2}] [expr {$t + 0.25}] [expr {[lindex $vdd2_rail 1] - 0.2}]
    } else {
        rect m4 [expr {$t - 0.25}] 0 [expr {$t + 0.25}] [expr {$y + 0.25}]
        mark $gp metal4 [expr {$t - 0.25}] 0 [expr {$t + 0.25}] 0.5
    }
}

# A row end: a capacitor unit with both plates on VSS, so that the outer units see a neighbour.
proc row_end {x} {
    global cap pitch vss_rail tab_y cap_y cap_side
    set xc [expr {$x + $pitch / 2.0}]
    place $cap $xc $cap_y
    set top_of_tab [expr {$tab_y + 2.0}]
    rect m5 [expr {$xc - 2.0}] $tab_y [expr {$xc + 2.0}] $top_of_tab
    rect m4 [expr {$xc - 1.8}] [lindex $vss_rail 0] [expr {$xc - 0.2}] $top_of_tab
    rect via3 [expr {$xc - 1.8}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$xc - 0.2}] [expr {[lindex $vss_rail 1] - 0.2}]
    rect via4 [expr {$xc - 1.8}] [expr {$tab_y + 0.2}] [expr {$xc - 0.2}] [expr {$top_of_tab - 0.2}]
    rect via5 [expr {$xc + 0.4}] [expr {$tab_y + 0.4}] [expr {$xc + 1.6}] [expr {$tab_y + 1.6}]
    rect m6 [expr {$xc + 0.08}] [expr {$tab_y + 0.08}] [expr {$xc + 1.92}] $cap_y
}

# row: an end unit, the slices, the dummy slot and the other end unit
row_end 0
for {set i 1} {$i <= $slices} {incr i} {
    slice [expr {$i * $pitch}] GN$i GP$i
}
set dummy [expr {($slices + 1) * $pitch}]
slice $dummy "" ""
row_end [expr {$dummy + $pitch}]
set width [expr {($slices + 3) * $pitch}]

# supply rails on metal3
rect m3 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
rect m3 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect m3 0 [lindex $vdd2_rail 0] $width [lindex $vdd2_rail 1]

# VDD2 and VSS also run on TopMetal2, fed down at every slot, because metal3 alone
# would carry the array's supply current along half a millimetre
rect m7 0 $decap_y $width [expr {$mn1_y + $half}]
rect m7 0 $mp2_y $width [lindex $vdd2_rail 1]
for {set i 1} {$i <= $slices + 1} {incr i} {
    foreach offset {2.6 9.6} {
        set x [expr {$i * $pitch + $offset}]
        foreach rail [list $vss_rail $vdd2_rail] {
            supply_stack $x [expr {[lindex $rail 0] + 0.2}] [expr {$x + 2.0}] [expr {[lindex $rail 1] - 0.2}]
        }
    }
}

# substrate tie under the VSS rail
set y1 [expr {[lindex $vss_rail 0] + 1.0}]
set y2 [expr {[lindex $vss_rail 1] - 1.0}]
tap ptap 0.5 $y1 [expr {$width - 0.5}] $y2
foreach layer {via1 via2} {rect $layer 0.5 $y1 [expr {$width - 0.5}] $y2}

# Tie columns off that strip keep every part of the NMOS diffusion within 20 um of a
# substrate tie (LU.b): from the decap's lower end (21.6 um below the strip) between slots,
# and up to Mn2's upper end (23 um above it) left of each Mn stack. The keepers' p-well
# tap ties only the isolated p-well, so it does not count for Mn1 and Mn2. Each column has
# 0.6 um of contacts, as the n-well's columns. The lower ones sit on the slot edges, their
# diffusion 2.26 um from the decaps', and their contacts start 0.57 um below the decaps'
# diffusion; the upper ones sit 2.2 um into the slot, their diffusion 2.1 um from the
# neighbour's isolated well and 2.6 um from the Mn stack, and their contacts stop 1 um short
# of Mn2's upper end, 1.25 um of diffusion clear of the PMOS n-well above it.
set low [expr {$decap_y - $decap_half - 0.57}]
set high [expr {$mn2_y + $half - 1.0}]
for {set i 1} {$i <= $slices + 2} {incr i} {
    set x [expr {$i * $pitch}]
    tap ptap [expr {$x - 0.3}] $low [expr {$x + 0.3}] $y1
}
for {set i 1} {$i <= $slices + 1} {incr i} {
    set x [expr {$i * $pitch + 2.2}]
    tap ptap $x $y2 [expr {$x + 0.6}] $high
}

# n-well of the PMOS pairs, tied to VDD2 along the top and between slots
set left [expr {$pitch - 0.3}]
set right [expr {$dummy + $pitch + 0.3}]
set y1 [expr {[lindex $vdd2_rail 0] + 0.5}]
set y2 [expr {$y1 + 1.0}]
set bottom [expr {$mp2_y - $half - 1.5}]
rect nwell [expr {$left - 0.9}] [expr {$bottom - 0.7}] [expr {$right + 0.9}] [expr {$y2 + 0.8}]
tap ntap $left $y1 $right $y2
foreach layer {via1 via2} {rect $layer $left $y1 $right $y2}
for {set i 1} {$i <= $slices + 2} {incr i} {
    set x [expr {$i * $pitch}]
    tap ntap [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $y1
}

# top plates: TOP across the slices, VSS over the dummy slot and the end units
set plate [expr {$cap_side / 2.0 - 0.2}]
set x1 [expr {1.5 * $pitch - $plate}]
set x2 [expr {($slices + 0.5) * $pitch + $plate}]
rect m6 $x1 [expr {$cap_y - $plate}] $x2 [expr {$cap_y + $plate}]
mark TOP metal6 $x1 [expr {$cap_y - 1}] [expr {$x1 + 2}] [expr {$cap_y + 1}]
rect m6 [expr {$dummy + $pitch / 2.0}] [expr {$cap_y - $plate}] [expr {$dummy + 1.5 * $pitch}] [expr {$cap_y + $plate}]

mark VDD metal3 0 [lindex $vdd_rail 0] 2 [lindex $vdd_rail 1]
mark VSS metal3 0 [lindex $vss_rail 0] 2 [lindex $vss_rail 1]
mark VDD2 metal3 0 [lindex $vdd2_rail 0] 2 [lindex $vdd2_rail 1]

select top cell
puts "pa_array: [box width] um x [box height] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
