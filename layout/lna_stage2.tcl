# lna_stage2: cascode M2/M3 in one guard ring, C_C and RB on the left, C_O and RCB on the right, C_B underneath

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
set cc_x 13.0
set co_x 65.1
set cb_y 7.9
set rb_x 27.9
set rb_y [expr {$y2 + 5.5}]
set rcb_x [expr {$tx + 12.3}]
set rcb_y [expr {$y2 - 5.0}]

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
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc w 22 l 22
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
rect metal4 [expr {$cc_x + 11.0}] [expr {$y2 - 0.2}] [expr {$cc_x + 14.6}] [expr {$y2 + 1.4}]
rect metal3 [expr {$cc_x + 13.3}] [expr {$y2 - 1.4}] [expr {$cc_x + 14.6}] [expr {$y2 + 1.4}]
rect via3 [expr {$cc_x + 13.45}] [expr {$y2 - 0.05}] [expr {$cc_x + 14.45}] [expr {$y2 + 1.25}]
rect via2 [expr {$cc_x + 13.45}] [expr {$y2 - 1.25}] [expr {$cc_x + 14.45}] [expr {$y2 - 0.35}]
rect metal2 [expr {$cc_x + 13.3}] [expr {$y2 - 1.4}] [expr {$cc_x + 14.6}] [expr {$y2 + 1.0}]
rect metal2 [expr {$cc_x + 13.3}] [expr {$y2 - 1.0}] [expr {$tx - 3.85}] [expr {$y2 + 1.0}]
rect metal1 [expr {$rb_x - 0.2}] [expr {$y2 - 0.9}] [expr {$rb_x + 0.2}] [expr {$y2 + 0.9}]
rect via1 [expr {$rb_x - 0.15}] [expr {$y2 - 0.8}] [expr {$rb_x + 0.15}] [expr {$y2 + 0.8}]
rect via1 [expr {$tx - 4.24}] [expr {$y2 - 0.9}] [expr {$tx - 3.85}] [expr {$y2 + 0.9}]

# vb2: RB top terminal up to the cell edge
set top_edge [expr {$yc + 12.2}]
rect metal1 [expr {$rb_x - 0.25}] [expr {$rb_y + 4.6}] [expr {$rb_x + 0.25}] $top_edge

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

# ports
rect metal3 [expr {$cc_x - 13.0}] [expr {$yc - 1.5}] [expr {$cc_x - 11.8}] [expr {$yc + 1.5}]
pin d1 metal3 [expr {$cc_x - 13.0}] [expr {$yc - 1.5}] [expr {$cc_x - 11.8}] [expr {$yc + 1.5}]
pin vb2 metal1 [expr {$rb_x - 0.25}] [expr {$top_edge - 0.5}] [expr {$rb_x + 0.25}] $top_edge
pin vbc metal4 [expr {$tx + 11.8}] [expr {$y2 - 1.0}] [expr {$tx + 12.8}] [expr {$y2 + 1.0}]
rect metal3 [expr {$co_x - 11.4}] [expr {$yc + 11.0}] [expr {$co_x - 8.4}] $top_edge
pin d2 metal3 [expr {$co_x - 11.4}] [expr {$top_edge - 0.5}] [expr {$co_x - 8.4}] $top_edge
rect metal4 [expr {$co_x - 7.5}] [expr {$yc + 11.4}] [expr {$co_x - 4.5}] $top_edge
pin vdda metal4 [expr {$co_x - 7.5}] [expr {$top_edge - 0.5}] [expr {$co_x - 4.5}] $top_edge
rect metal4 [expr {$co_x + 11.0}] [expr {$yc - 1.5}] [expr {$co_x + 13.0}] [expr {$yc + 1.5}]
pin rf_out metal4 [expr {$co_x + 12.0}] [expr {$yc - 1.5}] [expr {$co_x + 13.0}] [expr {$yc + 1.5}]
pin vss metal1 [expr {$tx - 10.2}] $ring_bottom [expr {$tx - 6.0}] [expr {$ring_bottom + 1.0}]

select top cell
puts "lna_stage2 bbox [box values]"
gds write lna_stage2
quit -noprompt
