# lna_stage2: cascode M2/M3 in one guard ring, C_C and RB on the left, C_O and RCB on the right, C_B underneath,
# and the gain divider above: C_SW over C_C, MSW and RHG over the ring, C_D with MSD and RHD up left, decode up right

load lna_stage2 -force
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# generated use centred on x y
proc place {name x y {flip 0}} {
    select cell $name
    if {$flip} {sideways}
    set b [box values]
    set scale [cif scale out]
    set half_w [expr {([lindex $b 2] - [lindex $b 0]) * $scale / 2.0}]
    set half_h [expr {([lindex $b 3] - [lindex $b 1]) * $scale / 2.0}]
    move to [format %.3fum [expr {$x - $half_w}]] [format %.3fum [expr {$y - $half_h}]]
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# floorplan
set tx 39.6
set y2 26.5
set y3 [expr {$y2 + 6.9}]
set yc [expr {$y2 + 3.5}]
# The kit's MIM sits 0.73 um off its cell centre, towards the side away from the
# bottom plate contact. C_C's right plate edge stays where the 22 um plate had it,
# so g2's pad does not move.
set cc_w 20.0
set cc_edge 24.73
set cc_x [expr {$cc_edge - $cc_w / 2.0 - 0.73}]
set co_x 65.1
set cb_y 7.9
set rb_x 27.9
set rb_y [expr {$y2 + 5.5}]
set rcb_x [expr {$tx + 12.3}]
set rcb_y [expr {$y2 - 5.0}]

# gain divider and complement. C_SW's plate is right-aligned with C_C's and 1.6 um
# above it, and C_D keeps 1.4 um from C_SW, as the MIM spacing rules ask.
set csw_w 21.0
set cd_w 9.5
set msw_nf 5
set csw_x [expr {$cc_edge - $csw_w / 2.0 + 0.73}]
set csw_y [expr {$yc + $cc_w / 2.0 + 1.6 + $csw_w / 2.0}]
set cd_x [expr {$csw_x - $csw_w / 2.0 - $cd_w / 2.0 - 3.1}]
set cd_y 47.0
set msw_half [expr {$msw_nf * 0.24 + 0.95}]
set msw_x [expr {29.8 + $msw_half}]
set msw_y 41.8
set msd_x -3.5
set msd_y 36.4
set rhg_x 41.0
set rhg_y [expr {$csw_y + $csw_w / 2.0 + 1.3}]
set rhd_x -14.0
set rhd_y 44.23
set vss_run {31.6 32.8}
set high_x -11.5
set high_y [expr {$rhg_y + 14.8}]
set top_edge [expr {$high_y + 1.2}]

# devices, each generated at the origin and then moved, since gencell won't stack a copy on an identical one
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xm2 w 5 l 0.15 nf 14 guard 0
place xm2 $tx $y2
box 0 0 0 0
# M3's metal1 covers only the outer 40 % of each strip, source at the bottom and drain at the top,
# so the d2 and cascode strips never run side by side (that coupling made d2 negative above 14 GHz)
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xm3 w 5 l 0.15 nf 32 guard 0 viasrc -40 viadrn +40
place xm3 $tx $y3
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc w $cc_w l $cc_w
place xcc $cc_x $yc 1
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xco w 22 l 22
place xco $co_x $yc 1
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcb w 15.4 l 15.4 nx 4 ny 1
place xcb $tx $cb_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrb l 9
place xrb $rb_x $rb_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_po xrcb w 1 l 2 guard 0
place xrcb $rcb_x $rcb_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcsw w $csw_w l $csw_w
place xcsw $csw_x $csw_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcd w $cd_w l $cd_w
place xcd $cd_x $cd_y 1
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xmsw w 5 l 0.15 nf $msw_nf guard 0
place xmsw $msw_x $msw_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xmsd w 5 l 0.15 nf 12 guard 0
place xmsd $msd_x $msd_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrhg l 21
place xrhg $rhg_x $rhg_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrhd l 21
place xrhd $rhd_x $rhd_y

# gate combs: top and bottom bars over the poly pads, joined by side strips
proc gate_ring {cx cy inner outer} {
    rect metal1 [expr {$cx - $outer}] [expr {$cy + 2.66}] [expr {$cx + $outer}] [expr {$cy + 3.16}]
    rect metal1 [expr {$cx - $outer}] [expr {$cy - 3.16}] [expr {$cx + $outer}] [expr {$cy - 2.66}]
    rect metal1 [expr {$cx - $outer}] [expr {$cy - 3.16}] [expr {$cx - $inner}] [expr {$cy + 3.16}]
    rect metal1 [expr {$cx + $inner}] [expr {$cy - 3.16}] [expr {$cx + $outer}] [expr {$cy + 3.16}]
}
gate_ring $tx $y2 3.7 4.3
gate_ring $tx $y3 8.0 8.6

# source and drain columns up to metal2: sources (even columns) in the lower half, drains in the upper half
proc column_vias {cx cy fingers {inner 0.3}} {
    set first [expr {$cx - $fingers * 0.24}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$first + $k * 0.48}]
        if {$k % 2 == 0} {
            rect via1 [expr {$x - 0.13}] [expr {$cy - 2.3}] [expr {$x + 0.13}] [expr {$cy - $inner}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$cy + $inner}] [expr {$x + 0.13}] [expr {$cy + 2.3}]
        }
    }
}
column_vias $tx $y2 14
column_vias $tx $y3 32 0.5

# M2 source strap, straight down to the ring and on to the C_B bottom plate
rect metal2 [expr {$tx - 3.55}] [expr {$cb_y + 8.3}] [expr {$tx + 3.55}] [expr {$y2 - 0.2}]

# cascode node: M2 drain strap up into M3 source strap, kept 1 um off the d2 strap
rect metal2 [expr {$tx - 3.55}] [expr {$y2 + 0.2}] [expr {$tx + 3.55}] [expr {$y3 - 0.5}]
rect metal2 [expr {$tx - 7.87}] [expr {$y3 - 2.4}] [expr {$tx + 7.87}] [expr {$y3 - 0.5}]

# d2: M3 drain strap out to the C_O bottom plate
rect metal2 [expr {$tx - 7.87}] [expr {$y3 + 0.5}] [expr {$tx + 12.7}] [expr {$y3 + 3.6}]
rect via2 [expr {$tx + 11.0}] [expr {$y3 + 0.7}] [expr {$tx + 12.5}] [expr {$y3 + 3.4}]
rect metal3 [expr {$tx + 10.8}] [expr {$y3 + 0.5}] [expr {$co_x - 11.8}] [expr {$y3 + 3.6}]

# guard ring with substrate ties, wide at the bottom where the M2 source current lands
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]
        rect mcon [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]
    } else {
        rect psc [expr {$xm - 0.085}] [expr {$y1 + 0.3}] [expr {$xm + 0.085}] [expr {$y2 - 0.3}]
        rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.3}] [expr {$xm + 0.085}] [expr {$y2 - 0.3}]
    }
}
set ring_bottom [expr {$y2 - 5.4}]
set ring_top [expr {$y3 + 4.8}]
ring_side [expr {$tx - 10.2}] $ring_bottom [expr {$tx + 10.2}] [expr {$ring_bottom + 1.0}]
ring_side [expr {$tx - 10.2}] [expr {$ring_top - 0.8}] [expr {$tx + 10.2}] $ring_top
ring_side [expr {$tx - 10.2}] $ring_bottom [expr {$tx - 9.4}] $ring_top
ring_side [expr {$tx + 9.4}] $ring_bottom [expr {$tx + 10.2}] $ring_top
rect via1 [expr {$tx - 3.4}] [expr {$ring_bottom + 0.1}] [expr {$tx + 3.4}] [expr {$ring_bottom + 0.9}]

# RB's own ring joins the guard ring
rect li [expr {$rb_x + 0.66}] [expr {$y3 - 0.9}] [expr {$tx - 9.9}] [expr {$y3 - 0.5}]

# g2: C_C top plate, RB and the M2 gate comb
# The via pad stays 1.4 um clear of the C_C bottom plate, as the MIM spacing rules ask.
rect metal4 [expr {$cc_edge - 0.73}] [expr {$y2 - 0.2}] [expr {$cc_edge + 2.87}] [expr {$y2 + 1.4}]
rect metal3 [expr {$cc_edge + 1.57}] [expr {$y2 - 1.4}] [expr {$cc_edge + 2.87}] [expr {$y2 + 1.4}]
rect via3 [expr {$cc_edge + 1.72}] [expr {$y2 - 0.05}] [expr {$cc_edge + 2.72}] [expr {$y2 + 1.25}]
rect via2 [expr {$cc_edge + 1.72}] [expr {$y2 - 1.25}] [expr {$cc_edge + 2.72}] [expr {$y2 - 0.35}]
rect metal2 [expr {$cc_edge + 1.57}] [expr {$y2 - 1.4}] [expr {$cc_edge + 2.87}] [expr {$y2 + 1.0}]
rect metal2 [expr {$cc_edge + 1.57}] [expr {$y2 - 1.0}] [expr {$tx - 3.85}] [expr {$y2 + 1.0}]
rect metal1 [expr {$rb_x - 0.2}] [expr {$y2 - 0.9}] [expr {$rb_x + 0.2}] [expr {$y2 + 0.9}]
rect via1 [expr {$rb_x - 0.15}] [expr {$y2 - 0.8}] [expr {$rb_x + 0.15}] [expr {$y2 + 0.8}]
rect via1 [expr {$tx - 4.24}] [expr {$y2 - 0.9}] [expr {$tx - 3.85}] [expr {$y2 + 0.9}]

# g2 on to C_SW: a metal4 bridge between the two top plates
rect metal4 [expr {$cc_x - 5.0}] [expr {$yc + $cc_w / 2.0 - 0.4}] [expr {$cc_x + 7.0}] [expr {$csw_y - $csw_w / 2.0 + 0.4}]

# vbc: M3 gate comb out to the port strip on metal4
rect via1 [expr {$tx + 8.15}] [expr {$y3 - 2.5}] [expr {$tx + 8.5}] [expr {$y3 - 1.0}]
rect metal2 [expr {$tx + 8.15}] [expr {$y3 - 2.6}] [expr {$tx + 12.0}] [expr {$y3 - 0.9}]
rect metal3 [expr {$tx + 10.8}] [expr {$y3 - 2.6}] [expr {$tx + 12.8}] [expr {$y3 - 0.9}]
rect via2 [expr {$tx + 11.0}] [expr {$y3 - 2.45}] [expr {$tx + 11.6}] [expr {$y3 - 1.05}]
rect via3 [expr {$tx + 12.0}] [expr {$y3 - 2.45}] [expr {$tx + 12.6}] [expr {$y3 - 1.05}]
rect metal4 [expr {$tx + 11.8}] [expr {$rcb_y + 1.15}] [expr {$tx + 12.8}] [expr {$y3 - 0.9}]

# RCB head contacts up to metal4: the top one on vbc, the bottom one on the C_B top plates
proc head_stack {x y} {
    rect via1 [expr {$x - 0.25}] [expr {$y - 0.8}] [expr {$x + 0.25}] [expr {$y + 0.8}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.95}] [expr {$x + 0.4}] [expr {$y + 0.95}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$x + 0.3}] [expr {$y + 0.8}]
    rect metal3 [expr {$x - 0.45}] [expr {$y - 0.95}] [expr {$x + 0.45}] [expr {$y + 0.95}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.75}] [expr {$x + 0.3}] [expr {$y + 0.75}]
}
head_stack $rcb_x [expr {$rcb_y + 2.1}]
head_stack $rcb_x [expr {$rcb_y - 2.1}]

# C_B top plates
rect metal4 [expr {$tx + 11.8}] [expr {$cb_y + 8.2}] [expr {$tx + 12.8}] [expr {$rcb_y - 1.15}]
rect metal4 [expr {$tx - 29.5}] [expr {$cb_y + 8.2}] [expr {$tx + 28.0}] [expr {$cb_y + 9.2}]
foreach unit_x {-28.42 -9.96 8.5 26.96} {
    rect metal4 [expr {$tx + $unit_x - 1.0}] [expr {$cb_y + 7.3}] [expr {$tx + $unit_x + 1.0}] [expr {$cb_y + 8.3}]
}

# C_B bottom plates as one vss sheet, tied to the M2 source strap above it
rect metal3 [expr {$tx - 36.32}] [expr {$cb_y - 7.9}] [expr {$tx + 36.32}] [expr {$cb_y + 9.6}]
rect via2 [expr {$tx - 3.4}] [expr {$cb_y + 8.5}] [expr {$tx + 3.4}] [expr {$cb_y + 9.2}]

# MSW and MSD: gate combs, and source and drain columns as in M2
gate_ring $msw_x $msw_y [expr {$msw_half - 0.6}] $msw_half
column_vias $msw_x $msw_y $msw_nf
gate_ring $msd_x $msd_y 3.22 3.82
column_vias $msd_x $msd_y 12

# MSW source strap straight down onto the guard ring's top side
set ring_top_low [expr {$ring_top - 0.8}]
set strap [expr {$msw_nf * 0.24 + 0.19}]
rect metal2 [expr {$msw_x - $strap}] [expr {$ring_top_low + 0.05}] [expr {$msw_x + $strap}] [expr {$msw_y - 0.2}]
rect via1 [expr {$msw_x - $strap + 0.2}] [expr {$ring_top_low + 0.15}] [expr {$msw_x + $strap - 0.2}] [expr {$ring_top - 0.15}]

# divider: MSW drain strap across to C_SW's bottom plate
set left [expr {$msw_x - $msw_half}]
rect metal2 [expr {$left - 0.9}] [expr {$msw_y + 0.2}] [expr {$msw_x + $strap}] [expr {$msw_y + 2.4}]
rect via2 [expr {$left - 0.8}] [expr {$msw_y + 0.35}] [expr {$left - 0.2}] [expr {$msw_y + 2.25}]
rect metal3 [expr {$csw_x + $csw_w / 2.0 + 0.75}] [expr {$msw_y + 0.2}] $left [expr {$msw_y + 2.4}]

# RHG: bottom head onto the ring, top head over to the top of C_SW's bottom plate strip
rect metal1 [expr {$rhg_x - 0.2}] [expr {$ring_top_low + 0.4}] [expr {$rhg_x + 0.2}] [expr {$rhg_y - 11.5}]
set y [expr {$rhg_y + 11.5}]
rect metal1 [expr {$rhg_x - 0.2}] [expr {$y - 0.9}] [expr {$rhg_x + 0.2}] [expr {$y + 0.9}]
rect via1 [expr {$rhg_x - 0.15}] [expr {$y - 0.8}] [expr {$rhg_x + 0.15}] [expr {$y + 0.8}]
set strip_x [expr {$csw_x + $csw_w / 2.0 + 0.67}]
rect metal2 [expr {$strip_x - 0.4}] [expr {$y - 0.4}] [expr {$rhg_x + 0.2}] [expr {$y + 0.4}]
rect via2 [expr {$strip_x - 0.3}] [expr {$y - 0.3}] [expr {$strip_x + 0.3}] [expr {$y + 0.3}]
rect metal3 [expr {$strip_x - 0.4}] [expr {$y - 0.7}] [expr {$strip_x + 0.4}] [expr {$y + 0.7}]
rect via3 [expr {$strip_x - 0.2}] [expr {$y - 0.5}] [expr {$strip_x + 0.2}] [expr {$y + 0.5}]
rect metal4 [expr {$strip_x - 0.4}] [expr {$y - 0.7}] [expr {$strip_x + 0.4}] [expr {$y + 0.7}]
rect metal4 [expr {$strip_x - 0.24}] [expr {$csw_y + $csw_w / 2.0 - 0.15}] [expr {$strip_x + 0.24}] $y

# vss for the complement: a metal2 riser from the C_B sheet, left of C_C, and a run
# under MSD and RHD with a tap strip beneath
set vss_low [lindex $vss_run 0]
set vss_high [lindex $vss_run 1]
rect via2 [expr {$tx - 35.9}] [expr {$cb_y + 8.3}] [expr {$tx - 34.9}] [expr {$cb_y + 9.3}]
rect metal2 1.4 [expr {$cb_y + 8.1}] [expr {$tx - 34.8}] [expr {$cb_y + 9.6}]
rect metal2 1.4 [expr {$cb_y + 8.1}] 2.8 $vss_high
rect metal2 [expr {$rhd_x - 0.5}] $vss_low 2.8 $vss_high
rect psd [expr {$msd_x - 5.5}] [expr {$vss_low + 0.1}] [expr {$msd_x + 5.5}] [expr {$vss_high - 0.4}]
rect li [expr {$msd_x - 5.5}] [expr {$vss_low + 0.1}] [expr {$msd_x + 5.5}] [expr {$vss_high - 0.4}]
rect metal1 [expr {$msd_x - 5.5}] [expr {$vss_low + 0.1}] [expr {$msd_x + 5.5}] [expr {$vss_high - 0.4}]
rect psc [expr {$msd_x - 5.2}] [expr {$vss_low + 0.215}] [expr {$msd_x + 5.2}] [expr {$vss_low + 0.385}]
rect mcon [expr {$msd_x - 5.2}] [expr {$vss_low + 0.215}] [expr {$msd_x + 5.2}] [expr {$vss_low + 0.385}]
rect via1 [expr {$msd_x - 5.2}] [expr {$vss_low + 0.17}] [expr {$msd_x + 5.2}] [expr {$vss_low + 0.43}]

# MSD source strap down onto the vss run, drain strap up into C_D's bottom plate
rect metal2 [expr {$msd_x - 3.07}] $vss_low [expr {$msd_x + 3.07}] [expr {$msd_y - 0.2}]
rect metal2 [expr {$msd_x - 3.07}] [expr {$msd_y + 0.2}] [expr {$msd_x + 3.07}] [expr {$msd_y + 2.4}]
rect via2 [expr {$msd_x - 2.9}] [expr {$msd_y + 0.35}] [expr {$msd_x + 2.9}] [expr {$msd_y + 2.25}]
rect metal3 [expr {$msd_x - 3.07}] [expr {$msd_y + 0.2}] [expr {$msd_x + 3.07}] [expr {$cd_y - $cd_w / 2.0}]

# RHD: bottom head onto the vss run, top head over to C_D's bottom plate strip
rect metal1 [expr {$rhd_x - 0.2}] $vss_low [expr {$rhd_x + 0.2}] [expr {$rhd_y - 10.6}]
rect via1 [expr {$rhd_x - 0.15}] [expr {$vss_low + 0.15}] [expr {$rhd_x + 0.15}] [expr {$vss_high - 0.15}]
set y [expr {$rhd_y + 11.5}]
rect metal1 [expr {$rhd_x - 0.2}] [expr {$y - 0.9}] [expr {$rhd_x + 0.2}] [expr {$y + 0.9}]
rect via1 [expr {$rhd_x - 0.15}] [expr {$y - 0.8}] [expr {$rhd_x + 0.15}] [expr {$y + 0.8}]
set strip_x [expr {$cd_x - $cd_w / 2.0 - 0.67}]
rect metal2 [expr {$rhd_x - 0.2}] [expr {$y - 0.4}] [expr {$strip_x + 0.4}] [expr {$y + 0.4}]
rect via2 [expr {$strip_x - 0.3}] [expr {$y - 0.3}] [expr {$strip_x + 0.3}] [expr {$y + 0.3}]
rect metal3 [expr {$strip_x - 0.4}] [expr {$y - 0.7}] [expr {$strip_x + 0.4}] [expr {$y + 0.7}]
rect via3 [expr {$strip_x - 0.2}] [expr {$y - 0.5}] [expr {$strip_x + 0.2}] [expr {$y + 0.5}]
rect metal4 [expr {$strip_x - 0.4}] [expr {$y - 0.7}] [expr {$strip_x + 0.4}] [expr {$y + 0.7}]
rect metal4 [expr {$strip_x - 0.24}] [expr {$cd_y + $cd_w / 2.0 - 0.15}] [expr {$strip_x + 0.24}] $y

# d1 up to C_D's top plate, merged with C_C's bottom plate contact
rect via3 1.2 [expr {$yc - 1.3}] 2.8 [expr {$yc + 1.3}]
rect metal4 1.0 [expr {$yc - 1.5}] [expr {$cc_x - $cc_w / 2.0 - 0.6}] [expr {$cd_y - 3.0}]

# gain decode: two inverters on VDDA standing on the guard ring's top side
set y_n [expr {$ring_top + 1.7}]
set y_p [expr {$y_n + 4.0}]
set vdda_rail [list [expr {$y_p + 2.2}] [expr {$y_p + 2.7}]]
proc inverter {name x} {
    global y_n y_p ring_top vdda_rail
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}n w 1 l 0.15 nf 1
    place ${name}n $x $y_n
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${name}p w 2 l 0.15 nf 1
    place ${name}p $x $y_p

    # body rings onto vss and vdda
    rect viali [expr {$x - 0.6}] [expr {$y_n - 1.37}] [expr {$x + 0.6}] [expr {$y_n - 1.2}]
    rect metal1 [expr {$x - 0.6}] [expr {$ring_top - 0.2}] [expr {$x + 0.6}] [expr {$y_n - 1.15}]
    rect viali [expr {$x - 0.6}] [expr {$y_p + 1.745}] [expr {$x + 0.6}] [expr {$y_p + 1.915}]
    rect metal1 [expr {$x - 0.6}] [expr {$y_p + 1.7}] [expr {$x + 0.6}] [lindex $vdda_rail 0]

    # sources, each jog as tall as its strip
    rect metal1 [expr {$x - 0.7}] [expr {$y_n - 0.5}] [expr {$x - 0.105}] [expr {$y_n + 0.5}]
    rect metal1 [expr {$x - 0.7}] [expr {$ring_top - 0.2}] [expr {$x - 0.45}] [expr {$y_n + 0.5}]
    rect metal1 [expr {$x - 0.7}] [expr {$y_p - 1.0}] [expr {$x - 0.105}] [expr {$y_p + 1.0}]
    rect metal1 [expr {$x - 0.7}] [expr {$y_p - 1.0}] [expr {$x - 0.45}] [lindex $vdda_rail 0]

    # drains joined
    rect metal1 [expr {$x + 0.105}] [expr {$y_n - 0.5}] [expr {$x + 0.7}] [expr {$y_n + 0.5}]
    rect metal1 [expr {$x + 0.105}] [expr {$y_p - 1.0}] [expr {$x + 0.7}] [expr {$y_p + 1.0}]
    rect metal1 [expr {$x + 0.45}] [expr {$y_n - 0.5}] [expr {$x + 0.7}] [expr {$y_p + 1.0}]

    # unused gate pads grown to the minimum metal1 area, and the gate from pad to pad
    rect metal1 [expr {$x - 0.2}] [expr {$y_n - 0.89}] [expr {$x + 0.2}] [expr {$y_n - 0.66}]
    rect metal1 [expr {$x - 0.2}] [expr {$y_p + 1.205}] [expr {$x + 0.2}] [expr {$y_p + 1.435}]
    rect metal1 [expr {$x - 0.145}] [expr {$y_n + 0.66}] [expr {$x + 0.145}] [expr {$y_p - 1.205}]
}
set first 45.0
set second 47.2
inverter xmh $first
inverter xml $second
rect nwell [expr {$first - 1.055}] [expr {$y_p - 2.095}] [expr {$second + 1.055}] [expr {$y_p + 2.095}]
rect metal1 [expr {$first - 1.3}] [lindex $vdda_rail 0] [expr {$second + 2.3}] [lindex $vdda_rail 1]
rect metal1 [expr {$first + 0.45}] [expr {$y_n + 1.55}] [expr {$second + 0.145}] [expr {$y_n + 1.85}]

# gain_lo down from the top edge onto the first gate
set y [expr {$y_n + 1.7}]
rect metal1 [expr {$first - 0.2}] [expr {$y - 0.2}] [expr {$first + 0.2}] [expr {$y + 0.2}]
rect via1 [expr {$first - 0.13}] [expr {$y - 0.13}] [expr {$first + 0.13}] [expr {$y + 0.13}]
rect metal2 [expr {$first - 0.25}] [expr {$y - 0.25}] [expr {$first + 0.25}] [expr {$y + 0.25}]
rect metal2 [expr {$first - 0.15}] $y [expr {$first + 0.15}] $top_edge

# low: second output along the bottom of the decode to MSW's gate comb
set x [expr {$second + 0.575}]
set y [expr {$y_n}]
rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
set gate_x [expr {$msw_x + $msw_half - 0.25}]
rect metal2 [expr {$gate_x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via1 [expr {$gate_x - 0.13}] [expr {$y - 0.13}] [expr {$gate_x + 0.13}] [expr {$y + 0.13}]

# high: first output up over the top of C_SW and C_D, and down to MSD's gate comb
set x [expr {$first + 0.575}]
set y [expr {$y_p + 0.6}]
rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$high_y + 0.2}]
rect metal3 $high_x [expr {$high_y - 0.2}] [expr {$x + 0.25}] [expr {$high_y + 0.2}]
rect metal3 [expr {$high_x - 0.25}] [expr {$msd_y - 0.25}] [expr {$high_x + 0.25}] [expr {$high_y + 0.2}]
rect via2 [expr {$high_x - 0.16}] [expr {$msd_y - 0.16}] [expr {$high_x + 0.16}] [expr {$msd_y + 0.16}]
set gate_x [expr {$msd_x - 3.6}]
rect metal2 [expr {$high_x - 0.25}] [expr {$msd_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$msd_y + 0.2}]
rect via1 [expr {$gate_x - 0.13}] [expr {$msd_y - 0.13}] [expr {$gate_x + 0.13}] [expr {$msd_y + 0.13}]

# vdda from the decode rail up to the top edge on metal4
set x [expr {$second + 1.8}]
set y [expr {[lindex $vdda_rail 0] + 0.25}]
rect via1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
rect metal4 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] $top_edge
set vdda_x $x

# ports
rect metal3 0.0 [expr {$yc - 1.5}] [expr {$cc_x - $cc_w / 2.0 - 0.8}] [expr {$yc + 1.5}]
pin d1 metal3 0.0 [expr {$yc - 1.5}] 1.2 [expr {$yc + 1.5}]
pin vb2 metal1 [expr {$rb_x - 0.25}] [expr {$rb_y + 4.7}] [expr {$rb_x + 0.25}] [expr {$rb_y + 6.5}]
pin vbc metal4 [expr {$tx + 11.8}] [expr {$y2 - 1.0}] [expr {$tx + 12.8}] [expr {$y2 + 1.0}]
set d2_top [expr {$yc + 12.2}]
rect metal3 [expr {$co_x - 11.4}] [expr {$yc + 11.0}] [expr {$co_x - 8.4}] $d2_top
pin d2 metal3 [expr {$co_x - 11.4}] [expr {$d2_top - 0.5}] [expr {$co_x - 8.4}] $d2_top
rect metal4 [expr {$co_x + 11.0}] [expr {$yc - 1.5}] [expr {$co_x + 13.0}] [expr {$yc + 1.5}]
pin rf_out metal4 [expr {$co_x + 12.0}] [expr {$yc - 1.5}] [expr {$co_x + 13.0}] [expr {$yc + 1.5}]
pin vss metal1 [expr {$tx - 10.2}] $ring_bottom [expr {$tx - 6.0}] [expr {$ring_bottom + 1.0}]
pin gain_lo metal2 [expr {$first - 0.15}] [expr {$top_edge - 0.5}] [expr {$first + 0.15}] $top_edge
pin vdda metal4 [expr {$vdda_x - 0.5}] [expr {$top_edge - 0.5}] [expr {$vdda_x + 0.5}] $top_edge

select top cell
puts "lna_stage2 bbox [box values]"
gds write lna_stage2
quit -noprompt
