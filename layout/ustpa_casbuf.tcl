#------------------------------------------------------------------------------
# ustpa_casbuf.tcl  cascode-gate bias buffer layout
#------------------------------------------------------------------------------
drc off

# The kit's drawing helpers read the box in internal units.
units internal
snap internal
cellname create ustpa_casbuf
load ustpa_casbuf

#------------------------------------------------------------------------------
# helpers
#------------------------------------------------------------------------------
proc setbox {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# Column offset, finger pitch less l, diffusion bottom and gate pad above the
# diffusion, all as the kit's generator draws them with botc 0 and guard 0.
array set style {
    nvt {0.145 0.29 0.13 0.16 0.39}
    hvn {0.145 0.29 0.13 0.16 0.39}
    hvp {0.325 0.29 0.31 0.205 0.435}
    lvn {0.145 0.33 0.44 0.16 0.39}
}
array set generator {
    nvt sky130_fd_pr__nfet_05v0_nvt
    hvn sky130_fd_pr__nfet_g5v0d10v5
    hvp sky130_fd_pr__pfet_g5v0d10v5
    lvn sky130_fd_pr__nfet_01v8
}

# place one generator cell with its lower left corner at x y, return its size
proc device {name kind x y w l nf} {
    global style generator device_at
    setbox $x $y $x $y
    magic::gencell sky130::$generator($kind) $name \
        w $w l $l nf $nf guard 0 topc 1 botc 0
    lassign $style($kind) c0 gap yd0 padlo padhi
    set device_at($name) [list $x $y $w [expr {$l + $gap}] $nf \
        [expr {$x + $c0}] [expr {$y + $yd0}] $padlo $padhi]
    return [size $name]
}

proc size {name} {
    select cell $name
    lassign [box size] width height
    select clear
    return [list [magic::i2u $width] [magic::i2u $height]]
}

proc column {name k} {
    global device_at
    lassign $device_at($name) x y w pitch nf x0
    return [expr {$x0 + $k * $pitch}]
}

# diffusion bottom and top, gate strap bottom and top
proc rows {name} {
    global device_at
    lassign $device_at($name) x y w pitch nf x0 yd padlo padhi
    set top [expr {$yd + $w}]
    return [list $yd $top [expr {$top + $padlo}] [expr {$top + $padhi}]]
}

proc via1 {x y0 y1} {
    setbox [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    sky130::via1_draw
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# m2 strap at height y0..y1 of a device, with vias on the listed columns
proc strap {name columns y0 y1 x0 x1} {
    lassign [rows $name] yd
    set y0 [expr {$yd + $y0}]
    set y1 [expr {$yd + $y1}]
    rect m2 $x0 $y0 $x1 $y1
    foreach k $columns {
        via1 [column $name $k] [expr {$y0 + 0.05}] [expr {$y1 - 0.05}]
    }
    return [expr {($y0 + $y1) / 2.0}]
}

# gate strap across devices, drain columns tied to it for diodes
proc gate {first last} {
    global device_at
    lassign [rows $first] yd top g0 g1
    set x0 [expr {[column $first 0] - 0.115}]
    set x1 [expr {[column $last [lindex $device_at($last) 4]] + 0.115}]
    rect m1 $x0 $g0 $x1 $g1
}

proc tie {name columns} {
    lassign [rows $name] yd top g0 g1
    foreach k $columns {
        set x [column $name $k]
        rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $g0
    }
}

# tap ring on the box x0 y0 x1 y1 (contact centre lines), metal 1 all round
proc ring {kind x0 y0 x1 y1} {
    set sides [list \
        [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1] \
        [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1]]

    # The kit's ring draws a 0.17 um tap, whose HVI comes out under 0.6 um wide.
    if {$kind eq "mvp"} {
        foreach side $sides {
            lassign $side a b c d
            rect mvpsd [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        }
    }

    setbox $x0 $y0 $x1 $y1
    switch $kind {
        mvp {sky130::mvsubconn_guard_draw}
        mvn {sky130::mvnwell_draw}
        lvp {sky130::subconn_guard_draw}
    }
    foreach side $sides {
        lassign $side a b c d
        rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
}

# ring to a track through a short m2 strap on its left side
proc ring_tap {x0 y track} {
    via1 $x0 [expr {$y - 0.3}] [expr {$y + 0.3}]
    rect m2 [expr {$track - 0.4}] [expr {$y - 0.4}] [expr {$x0 + 0.3}] [expr {$y + 0.4}]
    via2 $track $y
}

#------------------------------------------------------------------------------
# floorplan
#------------------------------------------------------------------------------
# Tracks on metal 3 run up the left side, casg on the right beside the MIMs.
array set track {
    vss    1.5
    vdd    3.0
    pbias  4.5
    fgate  6.0
    rgate  7.5
    dref   9.0
}
set left   12.0
set casg_x 53.0
set margin 1.5

#------------------------------------------------------------------------------
# nmos mirror: sink, in, pmos copy, sink
#------------------------------------------------------------------------------
set y0 4.0
set x [expr {$left + $margin}]
foreach name {xsink_a xmirror_in xmirror_pmos xsink_b} {
    lassign [device $name hvn $x [expr {$y0 + $margin}] 5 1 1] width height
    set x [expr {$x + $width + 0.8}]
}
gate xsink_a xsink_b
tie xmirror_in 1
set xr [expr {$x - 0.8 + $margin}]
set m_vss   [strap xsink_a {} 0.35 1.05 $track(vss) $xr]
foreach name {xsink_a xmirror_in xmirror_pmos xsink_b} {
    via1 [column $name 0] [expr {[lindex [rows $name] 0] + 0.4}] [expr {[lindex [rows $name] 0] + 1.0}]
}
set m_ib    [strap xmirror_in {1} 1.55 2.25 0.0 [column xmirror_in 1]]
set m_pbias [strap xmirror_pmos {1} 2.75 3.45 $track(pbias) [expr {[column xmirror_pmos 1] + 0.3}]]
set m_casg  [strap xsink_a {1} 3.95 4.65 [column xsink_a 1] $casg_x]
via1 [column xsink_b 1] [expr {[lindex [rows xsink_b] 0] + 4.0}] [expr {[lindex [rows xsink_b] 0] + 4.6}]
set mtop [expr {$y0 + 2 * $margin + $height}]
ring mvp $left $y0 $xr $mtop
ring_tap $left [expr {$y0 + 0.8}] $track(vss)
via2 $track(pbias) $m_pbias
via2 $track(vss) $m_vss

#------------------------------------------------------------------------------
# reference diode, thin oxide
#------------------------------------------------------------------------------
set y0 [expr {$mtop + 3.0}]
lassign [device xdrain_ref lvn [expr {$left + $margin}] [expr {$y0 + $margin}] 10 0.15 20] width height
lassign [rows xdrain_ref] yd top g0 g1
set xa [column xdrain_ref 0]
set xb [column xdrain_ref 20]
rect m1 $xa $g0 $xb $g1
rect m1 $xa [expr {$yd - 0.39}] $xb [expr {$yd - 0.16}]
set drains {}
set sources {}
for {set k 0} {$k <= 20} {incr k} {
    if {$k % 2} {lappend drains $k} else {lappend sources $k}
}
tie xdrain_ref $drains
foreach k $drains {
    set x [column xdrain_ref $k]
    rect m1 [expr {$x - 0.115}] [expr {$yd - 0.16}] [expr {$x + 0.115}] [expr {$yd + 0.1}]
}
set xr [expr {$xb + 0.145 + $margin}]
set l_vss  [strap xdrain_ref $sources 1.0 2.6 $track(vss) $xb]
set l_dref [strap xdrain_ref $drains 7.0 8.6 $track(dref) $xb]
set ltop [expr {$y0 + 2 * $margin + $height}]
ring lvp $left $y0 $xr $ltop
ring_tap $left [expr {$y0 + 0.8}] $track(vss)
via2 $track(vss) $l_vss
via2 $track(dref) $l_dref

#------------------------------------------------------------------------------
# common-gate replica
#------------------------------------------------------------------------------
set y0 [expr {$ltop + 3.0}]
lassign [device xreplica hvn [expr {$left + $margin}] [expr {$y0 + $margin}] 3.56 0.5 1] width height
gate xreplica xreplica
tie xreplica 0
set xr [expr {[column xreplica 1] + 0.145 + $margin}]
set r_dref  [strap xreplica {1} 0.4 1.2 $track(dref) [column xreplica 1]]
set r_rgate [strap xreplica {0} 2.2 3.0 $track(rgate) [column xreplica 0]]
set rtop [expr {$y0 + 2 * $margin + $height}]
ring mvp $left $y0 $xr $rtop
ring_tap $left [expr {$y0 + 0.8}] $track(vss)
via2 $track(dref) $r_dref
via2 $track(rgate) $r_rgate

#------------------------------------------------------------------------------
# native pair, common centroid between dummies
#------------------------------------------------------------------------------
set y0 [expr {$rtop + 3.0}]
set x [expr {$left + $margin}]
set units {}
set index 0
foreach role {dummy a b b a a b b a dummy} {
    set name x${role}_$index
    lassign [device $name nvt $x [expr {$y0 + $margin}] 10 0.9 2] width height
    lappend units $name
    set x [expr {$x + $width + 0.8}]
    incr index
}
set xr [expr {$x - 0.8 + $margin}]
set first [lindex $units 1]
set last  [lindex $units end-1]
gate $first $last
set followers {}
set diodes {}
foreach name [lrange $units 1 end-1] {
    if {[string match xa_* $name]} {lappend followers $name} else {lappend diodes $name}
}
foreach name $diodes {tie $name 1}
set n_vdd   [strap $first {} 0.6 2.2 $track(vdd) [column $last 2]]
set n_casg  [strap $first {} 3.0 4.6 [column $first 0] $casg_x]
set n_rgate [strap $first {} 5.4 7.0 $track(rgate) [column $last 2]]
set n_fgate [strap $first {} 7.8 9.4 $track(fgate) [column $last 2]]
lassign [rows $first] yd
foreach name $followers {
    via1 [column $name 1] [expr {$yd + 0.65}] [expr {$yd + 2.15}]
    via1 [column $name 0] [expr {$yd + 3.05}] [expr {$yd + 4.55}]
    via1 [column $name 2] [expr {$yd + 3.05}] [expr {$yd + 4.55}]
}
foreach name $diodes {
    via1 [column $name 0] [expr {$yd + 5.45}] [expr {$yd + 6.95}]
    via1 [column $name 2] [expr {$yd + 5.45}] [expr {$yd + 6.95}]
    via1 [column $name 1] [expr {$yd + 7.85}] [expr {$yd + 9.35}]
}

# dummies: every terminal on the ring
set ntop [expr {$y0 + 2 * $margin + $height}]
foreach {name edge} [list [lindex $units 0] $left [lindex $units end] $xr] {
    lassign [rows $name] yd top g0 g1
    set xa [expr {[column $name 0] - 0.115}]
    set xb [expr {[column $name 2] + 0.115}]
    rect m1 $xa $g0 $xb $g1
    tie $name {0 1 2}
    rect m1 [expr {min($edge, $xa)}] $g0 [expr {max($edge, $xb)}] $g1
}
ring mvp $left $y0 $xr $ntop
ring_tap $left [expr {$y0 + 0.8}] $track(vss)
via2 $track(vdd)   $n_vdd
via2 $track(rgate) $n_rgate
via2 $track(fgate) $n_fgate

#------------------------------------------------------------------------------
# pmos mirror in its own n-well on vdd
#------------------------------------------------------------------------------
set y0 [expr {$ntop + 4.0}]
set x [expr {$left + $margin}]
foreach name {xstack_a xpmos_diode xstack_b} {
    lassign [device $name hvp $x [expr {$y0 + $margin}] 10 1 4] width height
    set x [expr {$x + $width + 0.6}]
}
set xr [expr {$x - 0.6 + $margin}]
gate xstack_a xstack_b
tie xpmos_diode {1 3}
set p_vdd   [strap xstack_a {0 2 4} 0.6 2.2 $track(vdd) [column xstack_b 4]]
set p_pbias [strap xpmos_diode {1 3} 3.8 5.4 $track(pbias) [column xstack_b 4]]
set p_fgate [strap xstack_a {1 3} 7.0 8.6 $track(fgate) [column xstack_b 4]]
lassign [rows xstack_a] yd
foreach name {xpmos_diode xstack_b} {
    foreach k {0 2 4} {via1 [column $name $k] [expr {$yd + 0.65}] [expr {$yd + 2.15}]}
}
foreach k {1 3} {via1 [column xstack_b $k] [expr {$yd + 7.05}] [expr {$yd + 8.55}]}
set ptop [expr {$y0 + 2 * $margin + $height}]
ring mvn $left $y0 $xr $ptop
via1 $left [expr {$y0 + 0.5}] [expr {$y0 + 1.1}]
rect m2 [expr {$track(vdd) - 0.4}] [expr {$y0 + 0.4}] [expr {$left + 0.3}] [expr {$y0 + 1.2}]
via2 $track(vdd) [expr {$y0 + 0.8}]
via2 $track(vdd)   $p_vdd
via2 $track(pbias) $p_pbias
via2 $track(fgate) $p_fgate

#------------------------------------------------------------------------------
# tracks
#------------------------------------------------------------------------------
foreach net {vss vdd pbias fgate rgate dref} {
    set x $track($net)
    rect m3 [expr {$x - 0.4}] 0.0 [expr {$x + 0.4}] [expr {$ptop + 1.0}]
}
rect m3 [expr {$casg_x - 0.5}] 0.0 [expr {$casg_x + 0.5}] [expr {$ntop + 1.0}]
via2 $casg_x $m_casg
via2 $casg_x $n_casg

#------------------------------------------------------------------------------
# decoupling: four MIM plates, bottom plate casg on metal 3, top vss on metal 4
#------------------------------------------------------------------------------
set mx0 [expr {$casg_x + 3.0}]
set my0 4.0
set gap 2.0

# The generator clamps a plate to 30 um unless its limits are raised.
set index 0
set plate_w 0
set plate_h 0
foreach column {0 1} {
    foreach row {0 1} {
        set x [expr {$mx0 + $column * ($plate_w + $gap)}]
        set y [expr {$my0 + $row * ($plate_h + $gap)}]
        setbox $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xdecap_$index \
            w 100 l 110 wmax 110 lmax 110
        lassign [size xdecap_$index] plate_w plate_h

        # Mirror the left column, so every bottom-plate strip faces outwards
        # and the top plates meet across the middle gap.
        if {$column == 0} {
            select cell xdecap_$index
            sideways
            select clear
        }
        incr index
    }
}
set mx1 [expr {$mx0 + 2 * $plate_w + $gap}]
set my1 [expr {$my0 + 2 * $plate_h + $gap}]
set xgap [expr {$mx0 + $plate_w}]
set ygap [expr {$my0 + $plate_h}]
rect m3 $xgap $my0 [expr {$xgap + $gap}] $my1
rect m3 $mx0 $ygap $mx1 [expr {$ygap + $gap}]
rect m3 [expr {$casg_x - 0.5}] $my0 $mx0 [expr {$my0 + 20.0}]

# top plates joined across the gaps, fed from the vss track underneath
rect m4 [expr {$xgap - 0.6}] 0.5 [expr {$xgap + $gap + 0.6}] $my1
rect m4 [expr {$mx0 + 1.9}] [expr {$ygap - 0.6}] [expr {$mx1 - 1.9}] [expr {$ygap + $gap + 0.6}]
rect m4 [expr {$track(vss) - 0.4}] 0.5 [expr {$xgap + $gap + 0.6}] 2.5
via3 $track(vss) 1.5

#------------------------------------------------------------------------------
# ports
#------------------------------------------------------------------------------
set index 1
foreach {net layer x y} [list \
        casg m3 $casg_x 0.5 \
        ib   m2 0.3 $m_ib \
        vdd  m3 $track(vdd) 0.5 \
        vss  m3 $track(vss) 0.5] {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net center $layer
    port make $index
    incr index
}

#------------------------------------------------------------------------------
# output
#------------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/ustpa_casbuf.gds
quit -noprompt
