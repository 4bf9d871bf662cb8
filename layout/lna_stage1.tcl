# lna_stage1 layout: input network, clamp and first stage
# start from an empty cell; a stale .mag here would point at old generated cells
file delete -force lna_stage1.mag
load lna_stage1 -force
snap internal

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The generators put the lower left corner of a device's fixed box at the
# cursor, so each call passes that corner's offset from the device centre.
proc place {name device cx cy llx lly args} {
    box [um [expr {$cx + $llx}]] [um [expr {$cy + $lly}]] \
        [um [expr {$cx + $llx}]] [um [expr {$cy + $lly}]]
    magic::gencell sky130::$device $name {*}$args
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# 150 um nfet in 30 fingers of 5 um with a 0.48 um finger pitch. Strip j
# (0 to 30) sits at cx - 7.2 + 0.48 j; even strips are the source. The
# generator contacts odd gates at the top and even gates at the bottom, so
# both rows get a met1 bar and the bars meet in a column on either side.
# Drain and source are collected in met2/met3 plates over half the fingers
# each; with flip the source takes the upper half.
proc big_nfet {name cx cy flip} {
    place $name sky130_fd_pr__nfet_01v8 $cx $cy -7.77 -3.285 \
        w 5 l 0.15 nf 30

    foreach side {1 -1} {
        rect metal1 [expr {$cx - 8.7}] [expr {$cy + $side*2.66}] \
            [expr {$cx + 8.7}] [expr {$cy + $side*2.95}]
    }
    foreach side {1 -1} {
        rect metal1 [expr {$cx + $side*8.1}] [expr {$cy - 2.95}] \
            [expr {$cx + $side*8.7}] [expr {$cy + 2.95}]
    }

    if {$flip} {set drain -1} else {set drain 1}
    set source [expr {-$drain}]
    for {set j 0} {$j <= 30} {incr j} {
        set x [expr {$cx - 7.2 + 0.48*$j}]
        set half [expr {($j % 2) ? $drain : $source}]
        if {$half > 0} {
            rect via1 [expr {$x - 0.13}] [expr {$cy + 0.1}] [expr {$x + 0.13}] [expr {$cy + 2.4}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$cy - 2.4}] [expr {$x + 0.13}] [expr {$cy - 0.45}]
        }
    }

    foreach role {drain source} {
        set half [set $role]
        set reach [expr {$role eq "drain" ? 7.0 : 7.45}]
        if {$half > 0} {
            set y1 0.0; set y2 2.45
        } else {
            set y1 -2.45; set y2 -0.4
        }
        foreach layer {metal2 metal3} {
            rect $layer [expr {$cx - $reach}] [expr {$cy + $y1}] [expr {$cx + $reach}] [expr {$cy + $y2}]
        }
        rect via2 [expr {$cx - 6.9}] [expr {$cy + $y1 + 0.1}] [expr {$cx + 6.9}] [expr {$cy + $y2 - 0.1}]
    }

    # substrate ring contacts on the source side
    set ring [expr {$source*3.285}]
    rect viali [expr {$cx - 7.3}] [expr {$cy + $source*3.2}] [expr {$cx + 7.3}] [expr {$cy + $source*3.37}]
    rect metal1 [expr {$cx - 7.4}] [expr {$cy + $ring - 0.145}] [expr {$cx + 7.4}] [expr {$cy + $ring + 0.145}]
    rect via1 [expr {$cx - 7.0}] [expr {$cy + $ring - 0.13}] [expr {$cx + 7.0}] [expr {$cy + $ring + 0.13}]
    if {$source > 0} {
        rect metal2 [expr {$cx - 7.45}] [expr {$cy + 0.0}] [expr {$cx + 7.45}] [expr {$cy + 3.45}]
    } else {
        rect metal2 [expr {$cx - 7.45}] [expr {$cy - 3.45}] [expr {$cx + 7.45}] [expr {$cy - 0.4}]
    }
}

# via stack from met1 up to the given metal, centred on x y
proc stack {x y top} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.45}] [expr {$x + 0.3}] [expr {$y + 0.45}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    if {$top >= 3} {
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.45}] [expr {$x + 0.3}] [expr {$y + 0.45}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
    }
    if {$top >= 4} {
        rect metal4 [expr {$x - 0.3}] [expr {$y - 0.45}] [expr {$x + 0.3}] [expr {$y + 0.45}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    }
}

# MIM array of 2 by 2 units: one met3 bottom plate, top plates joined by met4
# bars above and below the array and a bar down the left side. The units'
# bottom plate stubs end 0.4 um short of the bars.
proc mim_array {name cx cy unit} {
    place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy 0.6 0.6 w $unit l $unit nx 2 ny 2
    set half [expr {$unit + 2.46}]
    set plate [expr {$unit + 1.0}]
    set stub [expr {$unit + 1.6}]
    rect metal3 [expr {$cx - $half}] [expr {$cy - $plate}] [expr {$cx + $half}] [expr {$cy + $plate}]
    set left [expr {$cx - $half - 1.66}]
    set right [expr {$cx + $unit/2.0 + 1.06}]
    foreach side {1 -1} {
        set y0 [expr {$cy + $side*$stub}]
        set y1 [expr {$cy + $side*($stub + 0.4)}]
        set y2 [expr {$cy + $side*($stub + 2.0)}]
        foreach x [list [expr {$cx - $unit/2.0 - 2.52}] [expr {$cx + $unit/2.0 + 0.54}]] {
            rect metal4 $x $y0 [expr {$x + 0.52}] $y1
        }
        rect metal4 $left $y1 $right $y2
    }
    rect metal4 $left [expr {$cy - $stub - 2.0}] [expr {$left + 1.6}] [expr {$cy + $stub + 2.0}]
}

# cell outline
set width 120.0
set height 74.6

# C_S and C_F
# C_S, bottom plate on g1
mim_array xcs 32.0 31.0 25.4
rect metal4 0.0 29.0 4.08 33.0

# M1, with g1 from C_S on met3 and to C_F's top plate on met4
big_nfet xm1 70.0 31.0 0
rect metal3 59.8 30.5 61.6 31.5
stack 61.6 31.0 3
stack 78.4 31.0 4
rect metal4 78.1 30.55 82.08 31.45

# M1 source strap down to the ring, drain spine up to the d1 port
rect metal3 62.55 0.0 77.45 28.65
rect metal2 62.55 0.0 77.45 0.6
rect via1 62.8 0.17 77.2 0.43
rect via2 62.8 0.16 77.2 0.44
rect via3 63.15 31.15 76.85 33.3
rect metal4 63.0 31.0 77.0 55.0

# C_F, top plate on g1, bottom plate on the feedback node
mim_array xcf 100.0 31.0 15.4
rect metal4 80.48 0.0 82.08 12.0

# d1 on to the top edge
rect metal4 63.5 54.0 67.5 74.6

# R_F and R_L
place xrf sky130_fd_pr__res_high_po_1p41 85.0 54.5 -1.27 -3.445 l 1.6
place xrl sky130_fd_pr__res_high_po_5p73 92.0 54.5 -3.43 -3.395 l 1.5

# d1 from the resistors to the spine on met2
rect metal1 85.6 52.0 89.2 53.5
rect via1 84.5 51.8 85.5 52.9
rect metal2 84.4 49.4 85.6 53.0
rect metal2 73.0 49.4 85.6 51.4
rect via2 73.2 49.6 75.3 51.2
rect metal3 73.0 49.4 75.5 51.4
rect via3 73.2 49.6 75.3 51.2

# feedback node from C_F up to R_F
rect metal3 82.55 47.3 84.0 57.05
rect metal1 82.55 55.5 85.0 57.1
rect metal2 82.6 55.6 83.6 57.0
rect via1 82.72 55.7 83.48 56.9
rect via2 82.7 55.7 83.5 56.9

# resistor rings to the top of the outer ring
foreach {cx top} {85.0 3.445 92.0 3.395} {
    set y [expr {54.5 + $top - 0.085}]
    rect viali [expr {$cx - 0.8}] [expr {$y - 0.085}] [expr {$cx + 0.8}] [expr {$y + 0.085}]
    rect metal1 [expr {$cx - 1.0}] [expr {$y - 0.145}] [expr {$cx + 1.0}] [expr {$y + 0.145}]
    rect metal1 [expr {$cx - 0.5}] $y [expr {$cx + 0.5}] $height
}

# R_L top to the vdda rail
rect via1 90.2 55.5 93.8 57.0
rect metal2 90.0 55.4 94.0 72.5

# C_T beside the clamp, top plate down to C_S's top plates
place xct sky130_fd_pr__cap_mim_m3_1 9.0 66.0 -4.39 -3.66 w 6.92 l 6.92
rect metal4 6.0 59.5 10.0 63.0
rect metal3 0.0 64.0 4.7 68.0

# tnode clamp, drain on the lower half towards C_T
big_nfet xclamp 28.0 66.0 1
rect metal3 13.3 63.7 21.1 65.5
rect metal2 20.55 66.0 35.45 74.6
rect via1 20.8 74.17 35.2 74.43

# decode inverter
place xmn sky130_fd_pr__nfet_01v8 42.0 66.0 -0.79 -1.785 w 2 l 0.15 nf 1
place xmp sky130_fd_pr__pfet_01v8 47.0 66.0 -0.79 -2.83 w 4 l 0.15 nf 1

# unused bottom gate pads, grown to the minimum met1 area
rect metal1 41.855 64.3 42.145 64.84
rect metal1 46.855 63.3 47.145 63.795

# clamp_gate
rect metal1 42.105 65.8 46.895 66.2
rect metal1 44.2 65.7 44.8 66.3
rect via1 44.37 65.75 44.63 66.25
rect metal2 36.1 65.55 44.8 66.45
stack 36.4 66.0 2

# tnode_free on both gates
rect metal1 41.855 67.16 42.145 69.6
rect metal1 41.855 69.3 47.145 69.6
rect metal1 46.855 68.205 47.145 69.6
rect metal1 44.2 69.1 44.8 69.8
rect via1 44.37 69.2 44.63 69.7
rect metal2 44.2 69.1 44.8 74.6

# nfet source and ring to vss
rect viali 41.125 64.8 41.295 67.2
rect metal1 41.05 64.75 41.35 74.6
rect metal1 41.05 65.1 41.895 65.5

# pfet source and nwell ring to the vdda rail
rect viali 47.705 64.0 47.875 68.0
rect metal1 47.65 63.95 47.93 68.05
rect metal1 47.105 64.5 49.4 65.0
rect metal1 49.0 64.5 49.4 72.4
rect metal1 48.9 71.1 49.5 72.4
rect via1 49.07 71.3 49.33 72.2
rect metal2 48.8 71.0 94.0 72.5
rect metal2 55.0 71.0 57.0 $height

# outer substrate ring
foreach {x1 y1 x2 y2} [list 0.0 0.0 $width 0.6 0.0 [expr {$height - 0.6}] $width $height \
        0.0 0.0 0.6 $height [expr {$width - 0.6}] 0.0 $width $height] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.3 0.215 [expr {$width - 0.3}] 0.385 \
        0.3 [expr {$height - 0.385}] [expr {$width - 0.3}] [expr {$height - 0.215}] \
        0.215 0.3 0.385 [expr {$height - 0.3}] \
        [expr {$width - 0.385}] 0.3 [expr {$width - 0.215}] [expr {$height - 0.3}]] {
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}

# ports
label_port rf_in metal4 0.2 30.0 1.8 32.0 1
label_port tnode metal3 0.2 65.0 1.8 67.0 2
label_port g1 metal4 80.8 0.2 81.8 1.8 3
label_port d1 metal4 64.0 73.0 67.0 74.4 4
label_port tnode_free metal2 44.3 73.0 44.7 74.4 5
label_port vdda metal2 55.2 73.0 56.8 74.4 6
label_port vss metal1 10.0 0.1 12.0 0.5 7

select clear
gds write lna_stage1
quit -noprompt
