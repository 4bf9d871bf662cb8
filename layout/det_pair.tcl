# det_pair: both envelope detectors in one common-centroid array

# a saved det_pair.mag here would name generated cells that were never saved
file delete -force det_pair.mag
load det_pair -force
snap internal
drc off

# Places a kit device with its lower-left corner at (x, y) um and returns its centre.
proc place {name device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] left bottom right top
    select clear
    return [list [expr {($left + $right) / 400.0}] [expr {($bottom + $top) / 400.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# contacts, centred on (x, y)
proc via1 {x y} {
    rect met1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect met2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect met2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect met3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via3 {x y} {
    rect met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect met4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal and vertical wires of a given width, centred on their line
proc hwire {layer x1 x2 y {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Spines are met1 columns right of the array, one per net that joins parts.
# The reference detector's nets come first and the output detector's last, with
# the vss spine between them over their whole height, so no reference wire
# faces an output wire (the gates once coupled by 11.9 fF).
set spine_nets {vdda ref_tail ref_det ref_gate vss out_gate out_det out_tail vbd}
set spine_x0 62.0
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_x0 + 1.0 * $index}]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    incr index
}

# Joins a track on met2 (or met3) at height y to the net's spine.
proc to_spine {net x_from y layer} {
    global spine spine_low spine_high
    set x $spine($net)
    hwire $layer $x_from [expr {$x + 0.25}] $y
    if {$layer eq "met3"} {via2 $x $y}
    via1 $x $y
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

# followers: D A B B A D, each unit 4 fingers of 5 um
# A is the reference detector's follower, B the output's, D a dummy.
set row_f 26.0
set f_pitch 4.0
set f_units {D A B B A D}
set f_track_y [dict create ref_det -1.8 vdda -0.6 vss 0.6 out_det 1.8]
# the two gates leave on opposite sides of the row
set f_gate_y [dict create ref_gate -3.6 out_gate 3.6 vss 4.5]
set index 0
foreach unit $f_units {
    set x [expr {4.0 + $f_pitch * $index - 1.105}]
    lassign [place xf$index sky130_fd_pr__nfet_01v8 $x [expr {$row_f - 2.94}] \
                 w 5 l 0.15 nf 4 guard 0] cx cy
    switch $unit {
        A {set source ref_det; set drain vdda; set gate ref_gate}
        B {set source out_det; set drain vdda; set gate out_gate}
        D {set source vss; set drain vss; set gate vss}
    }

    # Drain on the outer stripes, source on the inner two, a dummy's all on one
    # bar. The outer vdda stripes then face the next unit's gate loop.
    if {$unit eq "D"} {
        set y [expr {$cy + [dict get $f_track_y vss]}]
        rect met1 [expr {$cx - 1.16}] [expr {$y - 0.2}] [expr {$cx + 1.16}] [expr {$y + 0.2}]
    }
    foreach k {0 1 2 3 4} {
        set sx [expr {$cx - 0.96 + 0.48 * $k}]
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        via1 $sx [expr {$cy + [dict get $f_track_y $net]}]
    }

    # gate pads alternate top and bottom; a met1 loop on the right joins them
    set side [expr {$cx + 1.525}]
    rect met1 [expr {$cx - 0.385}] [expr {$cy + 2.66}] [expr {$side + 0.125}] [expr {$cy + 2.89}]
    rect met1 [expr {$cx - 0.865}] [expr {$cy - 2.89}] [expr {$side + 0.125}] [expr {$cy - 2.66}]
    set gate_y [expr {$cy + [dict get $f_gate_y $gate]}]
    vwire met1 $side [expr {min($cy - 2.89, $gate_y - 0.2)}] [expr {max($cy + 2.89, $gate_y + 0.2)}] 0.25
    via1 $side $gate_y
    incr index
}
set f_left [expr {4.0 - 1.6}]
dict for {net offset} $f_track_y {
    to_spine $net $f_left [expr {$row_f + $offset}] met2
}
dict for {net offset} $f_gate_y {
    to_spine $net $f_left [expr {$row_f + $offset}] met2
}

# tails: D A B B A A B B A D, single fingers of 2 um by 2 um
# Every terminal rises on met2 to a met3 track above the row.
set row_t 15.0
set t_pitch 3.4
set t_units {D A B B A A B B A D}
# output nets low, reference nets high next to ref_gate, vss between
set t_tracks {vbn out_tail out_det vss ref_tail ref_det}
set t_track_base [expr {$row_t + 2.2}]
proc t_track {net} {
    global t_tracks t_track_base
    return [expr {$t_track_base + 0.9 * [lsearch $t_tracks $net]}]
}
set index 0
foreach unit $t_units {
    set x [expr {4.0 + $t_pitch * $index - 1.29}]
    lassign [place xt$index sky130_fd_pr__nfet_01v8 $x [expr {$row_t - 1.44}] \
                 w 2 l 2 nf 1 guard 0] cx cy
    switch $unit {
        A {set source ref_tail; set drain ref_det; set gate vbn}
        B {set source out_tail; set drain out_det; set gate vbn}
        D {set source vss; set drain vss; set gate vss}
    }
    # odd units mirrored, so that where A meets B two tails face each other
    set flip [expr {$index % 2 ? -1 : 1}]
    foreach {offset net} [list [expr {-1.145 * $flip}] $source [expr {1.145 * $flip}] $drain] {
        set sx [expr {$cx + $offset}]
        via1 $sx $cy
        vwire met2 $sx $cy [expr {[t_track $net] + 0.2}] 0.4
        via2 $sx [t_track $net]
    }
    rect met1 [expr {$cx - 0.98}] [expr {$cy + 1.16}] [expr {$cx + 0.98}] [expr {$cy + 1.56}]
    via1 $cx [expr {$cy + 1.36}]
    vwire met2 $cx [expr {$cy + 1.36}] [expr {[t_track $gate] + 0.2}] 0.4
    via2 $cx [t_track $gate]
    incr index
}
set t_left [expr {4.0 - 1.6}]
foreach net $t_tracks {
    if {$net eq "vbn"} {
        hwire met3 $t_left [expr {$spine_x0 - 2.0}] [t_track vbn]
    } else {
        to_spine $net $t_left [t_track $net] met3
    }
}

# enable switches and the det_on decode
set row_s 3.0
set s_tracks {ref_tail vss out_tail det_enable det_on det_off vdda}
set s_track_base [expr {$row_s + 2.9}]
proc s_track {net} {
    global s_tracks s_track_base
    return [expr {$s_track_base + 0.9 * [lsearch $s_tracks $net]}]
}
# name device x width source drain gate
set s_devices {
    xm7  nfet 4.0  4   vss  ref_tail   det_enable
    xm12 nfet 7.0  4   vss  out_tail   det_enable
    xm14 nfet 10.0 0.5 vss  det_off    det_on
    xm16 nfet 13.0 0.5 vss  det_enable det_off
    xm13 pfet 18.0 1   vdda det_off    det_on
    xm15 pfet 21.0 1   vdda det_enable det_off
}
foreach {name kind x width source drain gate} $s_devices {
    set half_w [expr {$width / 2.0}]
    lassign [place $name sky130_fd_pr__${kind}_01v8 [expr {$x - 0.365}] [expr {$row_s - $half_w - 0.44}] \
                 w $width l 0.15 nf 1 guard 0] cx cy

    # source out to the left, drain to the right, gate straight up
    foreach {offset net} [list -1.0 $source 1.0 $drain] {
        set sx [expr {$cx + $offset}]
        rect met1 [expr {$cx + 0.22 * $offset}] [expr {$cy - 0.115}] $sx [expr {$cy + 0.115}]
        via1 $sx $cy
        vwire met2 $sx $cy [s_track $net] 0.3
        via2 $sx [s_track $net]
    }
    set gate_y [expr {$cy + $half_w + 0.39}]
    via1 $cx $gate_y
    rect met1 [expr {$cx - 0.145}] [expr {$cy - $half_w - 0.49}] [expr {$cx + 0.145}] [expr {$cy - $half_w - 0.16}]
    vwire met2 $cx $gate_y [s_track $gate] 0.3
    via2 $cx [s_track $gate]
}

# switch and decode tracks, local nets end at the last device
foreach net $s_tracks {
    set y [s_track $net]
    switch $net {
        det_enable - det_off {hwire met3 3.0 22.3 $y}
        det_on {hwire met3 9.0 [expr {$spine_x0 - 2.0}] $y}
        default {to_spine $net 3.0 $y met3}
    }
}

# n-tap for the decode pfets
rect nwell 15.4 1.0 23.0 4.9
rect nsd 15.8 1.35 22.6 1.85
rect nsc 15.9 1.515 22.5 1.685
rect li 15.8 1.35 22.6 1.85
proc mcon {x y} {
    rect li [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect met1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
mcon 16.0 1.6
via1 16.0 1.6
vwire met2 16.0 1.6 [s_track vdda] 0.3
via2 16.0 [s_track vdda]

# guard ring of substrate ties around every transistor
set ring {1.0 -0.7 38.2 32.5}
lassign $ring ring_left ring_bottom ring_right ring_top
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}] \
        $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top \
        [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {$ring_left + 0.165}] [expr {$ring_bottom + 0.165}] [expr {$ring_right - 0.165}] [expr {$ring_bottom + 0.335}] \
        [expr {$ring_left + 0.165}] [expr {$ring_top - 0.335}] [expr {$ring_right - 0.165}] [expr {$ring_top - 0.165}] \
        [expr {$ring_left + 0.165}] [expr {$ring_bottom + 0.165}] [expr {$ring_left + 0.335}] [expr {$ring_top - 0.165}] \
        [expr {$ring_right - 0.335}] [expr {$ring_bottom + 0.165}] [expr {$ring_right - 0.165}] [expr {$ring_top - 0.165}]] {
    rect psc $x1 $y1 $x2 $y2
}
# a tie row between the switches and the tails keeps every n-diffusion near a tap
rect psd $ring_left 12.6 $ring_right 13.1
rect li $ring_left 12.6 $ring_right 13.1
rect psc [expr {$ring_left + 0.165}] 12.765 [expr {$ring_right - 0.165}] 12.935
mcon [expr {$ring_right - 0.25}] 12.85
via1 [expr {$ring_right - 0.25}] 12.85
to_spine vss [expr {$ring_right - 0.25}] 12.85 met2

# Hold, coupling and gate resistor pairs, side by side in one orientation.
# Each MIM's top plate leaves upward on met4 and drops to met2 beside it.
proc mim_exit {cx cy width length rise net} {
    set capm_left [expr {$cx - ($width + 1.86) / 2 + 0.2}]
    set capm_top [expr {$cy + $length / 2}]
    set x [expr {$capm_left + 2.0}]
    set y [expr {$capm_top + $rise}]
    rect met4 [expr {$x - 0.5}] [expr {$capm_top - 1.0}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    via3 $x $y
    via2 $x $y
    return [list $x $y]
}
# bottom plate through met2 below its right edge
proc mim_bottom {cx cy width length} {
    set x [expr {$cx + ($width + 1.86) / 2 - 0.75}]
    set y [expr {$cy - $length / 2 + 0.3}]
    via2 $x $y
    return [list $x $y]
}

set hold_y 34.0
set hold_side 22.2
set index 0
foreach {name net} {xc3 ref_det xc4 out_det} {
    set x [expr {2.0 + 26.0 * $index}]
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $x $hold_y w $hold_side l $hold_side] cx cy
    lassign [mim_exit $cx $cy $hold_side $hold_side [expr {1.8 + 1.8 * $index}] $net] ex ey
    to_spine $net $ex $ey met2
    lassign [mim_bottom $cx $cy $hold_side $hold_side] bx by
    vwire met2 $bx 33.0 $by 0.5
    incr index
}
to_spine vss 20.0 33.0 met2

# shield between the two hold exits
to_spine vss 28.0 [expr {$ey - 0.9}] met2


set couple_y 62.0
set couple_side 9.8
set index 0
foreach {name net input} {xc1 ref_gate ref_in xc2 out_gate out_in} {
    set x [expr {2.0 + 14.0 * $index}]
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $x $couple_y w $couple_side l $couple_side] cx cy
    lassign [mim_exit $cx $cy $couple_side $couple_side [expr {1.8 + 1.8 * $index}] $net] ex ey
    to_spine $net $ex $ey met2
    lassign [mim_bottom $cx $cy $couple_side $couple_side] bx by
    lappend input_pads $input $bx $by
    incr index
}

# shield between the two gate exits
to_spine vss 16.0 [expr {$ey - 0.9}] met2

# Gate resistors: ref_gate taps the top of xr1 and out_gate the bottom of xr2,
# so the two vbd taps lie between the gate tracks.
foreach {name x low high} {xr1 31.0 vbd ref_gate xr2 34.0 out_gate vbd} {
    lassign [place $name sky130_fd_pr__res_high_po_0p35 $x $couple_y l 5.4 guard 0] cx cy
    set outer [expr {$name eq "xr1" ? 0.0 : 1.0}]
    set low_y [expr {$cy - 3.3 - $outer}]
    set high_y [expr {$cy + 4.3 - $outer}]
    via1 $cx $low_y
    to_spine $low $cx $low_y met2
    via1 $cx $high_y
    to_spine $high $cx $high_y met2
}

# spines, the port nets' a little longer for their labels; vss spans them all
set port_nets {vss vdda ref_det out_det vbd}
set spine_low(vss) [tcl::mathfunc::min {*}[lmap net $spine_nets {set spine_low($net)}]]
set spine_high(vss) [tcl::mathfunc::max {*}[lmap net $spine_nets {set spine_high($net)}]]
foreach net $spine_nets {
    set extra [expr {$net in $port_nets ? 0.9 : 0.2}]
    vwire met1 $spine($net) [expr {$spine_low($net) - 0.2}] [expr {$spine_high($net) + $extra}] 0.4
}

# ports, on metal in the top cell
proc port_label {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
foreach net {vdda ref_det out_det vbd} {
    port_label $net met1 $spine($net) [expr {$spine_high($net) + 0.6}]
}
port_label vss met1 $spine(vss) 33.6
port_label vbn met3 [expr {$spine_x0 - 2.2}] [t_track vbn]
port_label det_on met3 [expr {$spine_x0 - 2.2}] [s_track det_on]
foreach {net x y} $input_pads {
    hwire met2 $x [expr {$x + 1.0}] $y
    port_label $net met2 [expr {$x + 0.8}] $y
}

gds write det_pair
quit -noprompt
