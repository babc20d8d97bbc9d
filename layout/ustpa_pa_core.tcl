#------------------------------------------------------------------------------
# ustpa_pa_core.tcl  MGTR power stage layout
#------------------------------------------------------------------------------
drc off
snap internal
cellname create ustpa_pa_core
load ustpa_pa_core

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------
# Finger counts must be even: main 64 to 96, aux 32 to 128, common gate 160 to 240.
set main_fingers 80
set aux_fingers  96
set cg_fingers   200
set cs_width     4.0
set cs_length    0.15
set cg_width     10.0
set cg_length    0.5
set cs_dummies   2
set cg_dummies   2

if {$main_fingers % 2 || $aux_fingers % 2 || $cg_fingers % 2} {
    error "finger counts must be even"
}

# Straps that carry the whole stage current (s, d and vss) are 4 um of met3 or
# met4. The stage draws about 23 mA average at OP1dB at ff_3v6_m20, and the
# straps are sized for 25 mA. The SKY130 technology LEF (met3 and met4,
# DCCURRENTDENSITY AVERAGE) allows 6.8 mA/um at Tj 90 C, so 25 mA needs 3.7 um.
# Its RMS figure of 14.9 mA/um covers the 50 to 62 mA peaks at OP1dB. Finger
# lines carry under 0.6 mA on 0.4 um of met3, with two or more cuts at every
# via level.
set strap 4.0

# finger pitch of the kit generator at these lengths
set cs_pitch 0.48
set cg_pitch 0.79

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
proc snapped {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
}

# via1 then via2 on a 0.23 um column, from y0 to y1
proc column_stack {x y0 y1} {
    rect m1   [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect m2   [expr {$x - 0.16}] [expr {$y0 - 0.1}]  [expr {$x + 0.16}] [expr {$y1 + 0.1}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}

proc line3 {x y0 y1} {
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1)}] [expr {$x + 0.2}] [expr {max($y0, $y1)}]
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
set cs_fingers [expr {$main_fingers + $aux_fingers + 2 * $cs_dummies}]
set cg_row     [expr {$cg_fingers / 2}]

# At L 0.15 the generator contacts the gates alternately at the bottom (even
# fingers) and top (odd fingers) and leaves them unjoined, so each finger can
# be strapped to its own bus.
set cs_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $cs_width l $cs_length nf $cs_fingers guard 1]
# Source and drain metal 1 cover opposite halves of each finger, so that the
# two sets of strips face each other on li only. With full strips the lower and
# upper IMD3 of the extracted stage stood 2 to 3 dB apart. A plus sign anchors
# the metal at the top of the finger, a minus sign at the bottom.
set cg_cover 50
set cg_cell_north [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $cg_width l $cg_length nf $cg_row guard 1 viasrc -$cg_cover viadrn +$cg_cover]
set cg_cell_south [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $cg_width l $cg_length nf $cg_row guard 1 viasrc +$cg_cover viadrn -$cg_cover]
# Dummy gate pads keep li only, so the casg bars can pass over them.
set dummy_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $cg_width l $cg_length nf $cg_dummies guard 1 viagate 0]

# ring centre lines as the generator draws them
set cs_half    [expr {$cs_width / 2.0}]
set cg_half    [expr {$cg_width / 2.0}]
set cs_ring_x  [expr {(($cs_fingers - 1) * $cs_pitch + 1.62) / 2.0}]
set cs_ring_y  [expr {$cs_half + 0.785}]
set cg_ring_x  [expr {(($cg_row - 1) * $cg_pitch + 2.13) / 2.0}]
set cg_ring_y  [expr {$cg_half + 0.965}]
set dummy_ring [expr {(($cg_dummies - 1) * $cg_pitch + 2.13) / 2.0}]

proc cs_strip {k} {
    global cs_fingers cs_pitch
    return [expr {($k - $cs_fingers / 2.0) * $cs_pitch}]
}

proc cs_finger {f} {
    global cs_fingers cs_pitch
    return [expr {($f - ($cs_fingers - 1) / 2.0) * $cs_pitch}]
}

proc cg_strip {k} {
    global cg_row cg_pitch
    return [expr {($k - $cg_row / 2.0) * $cg_pitch}]
}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# Common-gate rows above and below the common-source row, each joined to it by
# its own s strap, so s is no longer than the gap between the rows.
set main_bus  [list [expr {$cs_half + 1.2}] [expr {$cs_half + 1.9}]]
set aux_bus   [list [expr {$cs_half + 2.2}] [expr {$cs_half + 2.9}]]
set s_strap   [list [expr {$cs_half + 4.4}] [expr {$cs_half + 4.4 + $strap}]]
set cg_y      [expr {[lindex $s_strap 1] + 1.7 + $cg_half}]
set d_strap   [list [expr {$cg_y + $cg_half + 1.9}] [expr {$cg_y + $cg_half + 1.9 + $strap}]]

# Dummy compartments stand 0.7 um off the active ring, because the HVNTM of
# each must clear the other's by 0.7 um (hvntm.2).
set dummy_x   [expr {$cg_ring_x + $dummy_ring + 0.7}]

# casg track outside everything on the west, d riser on the east
set west   [expr {min(-$cs_ring_x - 2.4, -$dummy_x - $dummy_ring - 0.145)}]
set east   [expr {max($cs_ring_x + 2.4, $dummy_x + $dummy_ring + 0.145)}]
set casg_x [list [expr {$west - 1.6}] [expr {$west - 0.8}]]
set riser  [list [expr {$east + 1.0}] [expr {$east + 1.0 + $strap}]]
set spine  [list [expr {-$dummy_x - $strap / 2.0}] [expr {-$dummy_x + $strap / 2.0}]]

place $cs_cell 0 0
foreach side {1 -1} {
    set y [expr {$side * $cg_y}]
    place [expr {$side > 0 ? $cg_cell_north : $cg_cell_south}] 0 $y
    place $dummy_cell [expr {-$dummy_x}] $y
    place $dummy_cell $dummy_x $y
}

#------------------------------------------------------------------------------
# Common-source row: main and aux fingers in a common centroid
#------------------------------------------------------------------------------
# Each half spreads its aux fingers evenly among the main ones, and the right
# half mirrors the left, so both sections share one centroid.
set active [expr {$main_fingers + $aux_fingers}]
set half   [expr {$active / 2}]
set aux_half [expr {$aux_fingers / 2}]
set pattern {}
for {set i 0} {$i < $half} {incr i} {
    set before [expr {round(double($i) * $aux_half / $half)}]
    set after  [expr {round(double($i + 1) * $aux_half / $half)}]
    lappend pattern [expr {$after > $before ? "aux" : "main"}]
}
set pattern [concat $pattern [lreverse $pattern]]

# gate stubs: pads alternate bottom (even fingers) and top (odd fingers)
for {set i 0} {$i < $cs_fingers} {incr i} {
    set x [cs_finger $i]
    set side [expr {$i % 2 ? 1 : -1}]
    set pad [expr {$side * ($cs_half + 0.16)}]
    set active_index [expr {$i - $cs_dummies}]
    if {$active_index < 0 || $active_index >= $active} {
        set type dummy
    } else {
        set type [lindex $pattern $active_index]
    }
    switch $type {
        main {
            set top [expr {$side * [lindex $main_bus 1]}]
            rect m1 [expr {$x - 0.145}] [expr {min($pad, $top)}] [expr {$x + 0.145}] [expr {max($pad, $top)}]
        }
        aux {
            set top [expr {$side * ($cs_half + 0.75)}]
            rect m1 [expr {$x - 0.145}] [expr {min($pad, $top)}] [expr {$x + 0.145}] [expr {max($pad, $top)}]
            set v0 [expr {$side * ($cs_half + 0.45)}]
            set v1 [expr {$side * ($cs_half + 0.71)}]
            rect via1 [expr {$x - 0.13}] [expr {min($v0, $v1)}] [expr {$x + 0.13}] [expr {max($v0, $v1)}]
            set low  [expr {$side * ($cs_half + 0.40)}]
            set high [expr {$side * [lindex $aux_bus 1]}]
            rect m2 [expr {$x - 0.15}] [expr {min($low, $high)}] [expr {$x + 0.15}] [expr {max($low, $high)}]
        }
        dummy {
            # pad metal grown to its minimum area, tied to vss through li below
            set top [expr {$side * ($cs_half + 0.75)}]
            rect m1 [expr {$x - 0.145}] [expr {min($pad, $top)}] [expr {$x + 0.145}] [expr {max($pad, $top)}]
        }
    }
}

# dummy strips, their gates and the ring joined on li
set inner_left  [expr {[cs_strip $cs_dummies] - 0.255}]
set inner_right [expr {[cs_strip [expr {$cs_fingers - $cs_dummies}]] + 0.255}]
set ring_top [expr {$cs_ring_y + 0.085}]
rect li [expr {-$cs_ring_x - 0.085}] [expr {-$ring_top}] $inner_left $ring_top
rect li $inner_right [expr {-$ring_top}] [expr {$cs_ring_x + 0.085}] $ring_top

# sources to the vss band, drains up and down to the s straps
for {set k 0} {$k <= $cs_fingers} {incr k} {
    set x [cs_strip $k]
    set offset [expr {$k - $cs_dummies}]
    if {$offset <= 0 || $offset >= $active || $offset % 2 == 0} {
        column_stack $x -0.6 0.6
    } else {
        foreach side {1 -1} {
            set v0 [expr {$side * ($cs_half - 0.8)}]
            set v1 [expr {$side * ($cs_half - 0.1)}]
            column_stack $x [expr {min($v0, $v1)}] [expr {max($v0, $v1)}]
            line3 $x [expr {$side * ($cs_half - 0.9)}] [expr {$side * [lindex $s_strap 0]}]
        }
        rect via3 [expr {$x - 0.2}] -0.5 [expr {$x + 0.2}] 0.5
    }
}

# vss band on met3 and met4, out to the spine on met4
set band_left  [expr {[cs_strip 0] - 0.3}]
set band_right [expr {[cs_strip $cs_fingers] + 0.3}]
rect m3 $band_left -0.75 $band_right 0.75
rect m4 [expr {min([lindex $spine 0], $band_left)}] [expr {-$strap / 2.0}] $band_right [expr {$strap / 2.0}]

# gate buses on both sides, closed at both ends
set main_end [expr {$cs_ring_x + 1.3}]
set aux_end  [expr {$cs_ring_x + 2.3}]
foreach side {1 -1} {
    set b0 [expr {$side * [lindex $main_bus 0]}]
    set b1 [expr {$side * [lindex $main_bus 1]}]
    rect m1 [expr {-$main_end}] [expr {min($b0, $b1)}] $main_end [expr {max($b0, $b1)}]
    set b0 [expr {$side * [lindex $aux_bus 0]}]
    set b1 [expr {$side * [lindex $aux_bus 1]}]
    rect m2 [expr {-$aux_end}] [expr {min($b0, $b1)}] $aux_end [expr {max($b0, $b1)}]
}
foreach side {1 -1} {
    set x0 [expr {$side * $main_end}]
    set x1 [expr {$side * ($main_end - 0.7)}]
    rect m1 [expr {min($x0, $x1)}] [expr {-[lindex $main_bus 1]}] [expr {max($x0, $x1)}] [lindex $main_bus 1]
    set x0 [expr {$side * $aux_end}]
    set x1 [expr {$side * ($aux_end - 0.7)}]
    rect m2 [expr {min($x0, $x1)}] [expr {-[lindex $aux_bus 1]}] [expr {max($x0, $x1)}] [lindex $aux_bus 1]
}

#------------------------------------------------------------------------------
# Common-gate rows
#------------------------------------------------------------------------------
# Sources face the common-source row, drains face the d straps outside.
set s_left  [expr {min([cg_strip 0], [cs_strip 0]) - 0.2}]
set s_right [expr {max([cg_strip $cg_row], [cs_strip $cs_fingers]) + 0.2}]
foreach side {1 -1} {
    set yc [expr {$side * $cg_y}]

    set s0 [expr {$side * [lindex $s_strap 0]}]
    set s1 [expr {$side * [lindex $s_strap 1]}]
    rect m3 $s_left [expr {min($s0, $s1)}] $s_right [expr {max($s0, $s1)}]

    set d0 [expr {$side * [lindex $d_strap 0]}]
    set d1 [expr {$side * [lindex $d_strap 1]}]
    rect m3 [expr {[cg_strip 1] - 0.2}] [expr {min($d0, $d1)}] [lindex $riser 1] [expr {max($d0, $d1)}]

    for {set k 0} {$k <= $cg_row} {incr k} {
        set x [cg_strip $k]
        # toward the s strap for sources, away from it for drains
        set face [expr {$k % 2 ? $side : -$side}]
        set v0 [expr {$yc + $face * ($cg_half - 0.85)}]
        set v1 [expr {$yc + $face * ($cg_half - 0.1)}]
        column_stack $x [expr {min($v0, $v1)}] [expr {max($v0, $v1)}]
        set start [expr {$yc + $face * ($cg_half - 0.95)}]
        if {$k % 2} {
            line3 $x $start $d0
        } else {
            line3 $x $start $s1
        }
    }

    # casg bars over both pad rows, out to the casg track on the west
    foreach face {1 -1} {
        set b0 [expr {$yc + $face * ($cg_half + 0.16)}]
        set b1 [expr {$yc + $face * ($cg_half + 1.6)}]
        rect m1 [lindex $casg_x 0] [expr {min($b0, $b1)}] [expr {$cg_ring_x + 0.145}] [expr {max($b0, $b1)}]
        set mid [expr {($b0 + $b1) / 2.0}]
        rect via1 [expr {[lindex $casg_x 0] + 0.1}] [expr {$mid - 0.4}] [expr {[lindex $casg_x 1] - 0.1}] [expr {$mid + 0.4}]
    }

    # dummy compartments and both rings on li, the west one stacked up to the vss spine
    foreach east {-1 1} {
        set outer [expr {$east * ($dummy_x + $dummy_ring + 0.085)}]
        set inner [expr {$east * ($cg_ring_x - 0.085)}]
        rect li [expr {min($outer, $inner)}] [expr {$yc - $cg_ring_y - 0.085}] \
            [expr {max($outer, $inner)}] [expr {$yc + $cg_ring_y + 0.085}]
    }
    set x [expr {-$dummy_x}]
    set reach [expr {$cg_dummies * $cg_pitch / 2.0}]
    for {set k 0} {$k <= $cg_dummies} {incr k} {
        set cx [expr {$x + ($k - $cg_dummies / 2.0) * $cg_pitch}]
        rect m1   [expr {$cx - 0.13}] [expr {$yc - 2.43}] [expr {$cx + 0.13}] [expr {$yc + 2.43}]
        rect via1 [expr {$cx - 0.13}] [expr {$yc - 2.4}] [expr {$cx + 0.13}] [expr {$yc + 2.4}]
    }
    rect m2   [expr {$x - $reach - 0.16}] [expr {$yc - 2.5}] [expr {$x + $reach + 0.16}] [expr {$yc + 2.5}]
    rect m3   [expr {$x - $reach - 0.16}] [expr {$yc - 2.5}] [expr {$x + $reach + 0.16}] [expr {$yc + 2.5}]
    rect via2 [expr {$x - $reach + 0.2}] [expr {$yc - 2.3}] [expr {$x + $reach - 0.2}] [expr {$yc + 2.3}]
    rect via3 [expr {$x - $reach + 0.2}] [expr {$yc - 2.2}] [expr {$x + $reach - 0.2}] [expr {$yc + 2.2}]
}

#------------------------------------------------------------------------------
# Spine, riser and casg track
#------------------------------------------------------------------------------
set rows_top [expr {$cg_y + 3.0}]
rect m4 [lindex $spine 0] [expr {-$rows_top}] [lindex $spine 1] $rows_top
rect m3 [lindex $riser 0] [expr {-[lindex $d_strap 1]}] [lindex $riser 1] [lindex $d_strap 1]
set casg_top [expr {$cg_y + $cg_half + 1.6}]
rect m2 [lindex $casg_x 0] [expr {-$casg_top}] [lindex $casg_x 1] $casg_top

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
set index 1
foreach {net layer x y} [list \
        d      m3 0 [expr {([lindex $d_strap 0] + [lindex $d_strap 1]) / 2.0}] \
        g_main m1 0 [expr {([lindex $main_bus 0] + [lindex $main_bus 1]) / 2.0}] \
        g_aux  m2 0 [expr {([lindex $aux_bus 0] + [lindex $aux_bus 1]) / 2.0}] \
        casg   m2 [expr {([lindex $casg_x 0] + [lindex $casg_x 1]) / 2.0}] 0 \
        vss    m4 [expr {-$dummy_x}] 0] {
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $net center $layer
    port make $index
    incr index
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
gds write build/layout/ustpa_pa_core.gds
quit -noprompt
