# atest_mux: three transmission gates and the discharge switch, one column each with its decode

file delete -force atest_mux.mag
load atest_mux -force
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# kit device centred on (x, y) um
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] left bottom right top
    set dx [expr {round($x * 200 - ($left + $right) / 2.0)}]
    set dy [expr {round($y * 200 - ($bottom + $top) / 2.0)}]
    move to [expr {$left + $dx}]i [expr {$bottom + $dy}]i
    select clear
}

# contacts centred on (x, y)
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

# via run along a device strip; both metals reach 0.1 um past its ends
proc strip_via {x y1 y2} {
    rect met1 [expr {$x - 0.16}] [expr {$y1 - 0.1}] [expr {$x + 0.16}] [expr {$y2 + 0.1}]
    rect met2 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc port_box {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# rows, bottom to top
set width 24.0
set height 24.0
set y_inv_n 1.32
set y_inv_p 4.57
set y_gate_p 10.215
set y_gate_n 18.77
set y_discharge 19.77
set y_atest 16.55
set vss_low {0.0 0.5}
set vdda_rail {5.7 6.6}
set vss_high {22.37 22.77}

# Inverter pair: the first drives the pfet gate, the second the nfet gate.
# Source strips on the left, drain strips on the right, each led out by a jog
# so that it clears the gate pads above and below. Returns the two outputs.
proc inverter {name x} {
    global y_inv_n y_inv_p vss_low vdda_rail
    device ${name}n nfet_01v8 $x $y_inv_n w 0.5 l 0.15 nf 1
    device ${name}p pfet_01v8 $x $y_inv_p w 1 l 0.15 nf 1

    # body rings onto the rails
    rect viali [expr {$x - 0.6}] [expr {$y_inv_n - 1.12}] [expr {$x + 0.6}] [expr {$y_inv_n - 0.95}]
    rect viali [expr {$x - 0.6}] [expr {$y_inv_p + 1.245}] [expr {$x + 0.6}] [expr {$y_inv_p + 1.415}]

    # sources, each jog as tall as its strip so that no notch is left beside it
    rect met1 [expr {$x - 0.7}] [expr {$y_inv_n - 0.25}] [expr {$x - 0.105}] [expr {$y_inv_n + 0.25}]
    rect met1 [expr {$x - 0.7}] [lindex $vss_low 1] [expr {$x - 0.45}] [expr {$y_inv_n + 0.25}]
    rect met1 [expr {$x - 0.7}] [expr {$y_inv_p - 0.5}] [expr {$x - 0.105}] [expr {$y_inv_p + 0.5}]
    rect met1 [expr {$x - 0.7}] [expr {$y_inv_p - 0.5}] [expr {$x - 0.45}] [lindex $vdda_rail 0]

    # drains and output
    rect met1 [expr {$x + 0.105}] [expr {$y_inv_n - 0.25}] [expr {$x + 0.7}] [expr {$y_inv_n + 0.25}]
    rect met1 [expr {$x + 0.105}] [expr {$y_inv_p - 0.5}] [expr {$x + 0.7}] [expr {$y_inv_p + 0.5}]
    rect met1 [expr {$x + 0.45}] [expr {$y_inv_n - 0.25}] [expr {$x + 0.7}] [expr {$y_inv_p + 0.5}]
    via1 [expr {$x + 0.575}] [expr {$y_inv_p - 0.07}]

    # unused gate pads grown to the minimum met1 area
    rect met1 [expr {$x - 0.2}] [expr {$y_inv_n - 0.64}] [expr {$x + 0.2}] [expr {$y_inv_n - 0.41}]
    rect met1 [expr {$x - 0.2}] [expr {$y_inv_p + 0.705}] [expr {$x + 0.2}] [expr {$y_inv_p + 0.935}]

    # gate: nfet top pad to pfet bottom pad
    rect met1 [expr {$x - 0.145}] [expr {$y_inv_n + 0.41}] [expr {$x + 0.145}] [expr {$y_inv_p - 0.705}]
}

# One decode column at x0: sel -> first inverter -> second inverter.
# Returns the x of both inverters.
proc decode {prefix x0 control} {
    global y_inv_p
    set first [expr {$x0 + 1.0}]
    set second [expr {$x0 + 3.2}]
    inverter ${prefix}a $first
    inverter ${prefix}b $second

    # control from the bottom edge on met2
    rect met2 [expr {$first - 0.15}] 0.0 [expr {$first + 0.15}] 2.8
    via1 $first 2.8
    port_box $control met2 [expr {$first - 0.15}] 0.0 [expr {$first + 0.15}] 0.6

    # first output to the second gate
    rect met1 [expr {$first + 0.45}] 3.0 [expr {$second + 0.145}] 3.25
    return [list $first $second]
}

# transmission gate column
proc gate_column {prefix x0 control input} {
    global y_gate_p y_gate_n y_atest y_inv_p vss_high vdda_rail height
    lassign [decode $prefix $x0 $control] first second
    set x [expr {$x0 + 2.1}]
    device ${prefix}p pfet_01v8 $x $y_gate_p w 6 l 0.15 nf 2
    device ${prefix}n nfet_01v8 $x $y_gate_n w 6 l 0.15 nf 2

    # bodies
    rect viali [expr {$x - 0.9}] [expr {$y_gate_p - 3.915}] [expr {$x + 0.9}] [expr {$y_gate_p - 3.745}]
    rect viali [expr {$x - 0.9}] [expr {$y_gate_n + 3.70}] [expr {$x + 0.9}] [expr {$y_gate_n + 3.87}]

    # Outer strips carry the input, the middle strip ATEST. The input strips
    # take their vias in the halves that face away from the middle strip's.
    foreach strip {-0.48 0.48} {
        strip_via [expr {$x + $strip}] [expr {$y_gate_p - 2.8}] [expr {$y_gate_p - 0.3}]
        strip_via [expr {$x + $strip}] [expr {$y_gate_n + 0.3}] [expr {$y_gate_n + 2.8}]
    }
    rect met2 [expr {$x - 0.61}] [expr {$y_gate_p - 2.9}] [expr {$x + 1.05}] [expr {$y_gate_p - 0.2}]
    rect met2 [expr {$x - 0.61}] [expr {$y_gate_n + 0.2}] [expr {$x + 1.05}] [expr {$y_gate_n + 2.9}]
    rect met2 [expr {$x + 0.75}] [expr {$y_gate_p - 2.9}] [expr {$x + 1.05}] $height
    port_box $input met2 [expr {$x + 0.75}] [expr {$height - 0.6}] [expr {$x + 1.05}] $height

    strip_via $x [expr {$y_gate_p + 0.3}] [expr {$y_gate_p + 2.8}]
    strip_via $x [expr {$y_gate_n - 2.8}] [expr {$y_gate_n - 0.3}]
    rect met2 [expr {$x - 0.13}] [expr {$y_gate_p + 0.2}] [expr {$x + 0.13}] [expr {$y_gate_n - 0.2}]
    via2 $x $y_atest

    # pfet gate loop on the left, fed from the first inverter
    rect met1 [expr {$x - 1.65}] [expr {$y_gate_p - 3.435}] [expr {$x - 1.40}] [expr {$y_gate_p + 3.435}]
    rect met1 [expr {$x - 1.65}] [expr {$y_gate_p - 3.435}] [expr {$x - 0.095}] [expr {$y_gate_p - 3.205}]
    rect met1 [expr {$x - 1.65}] [expr {$y_gate_p + 3.205}] [expr {$x + 0.385}] [expr {$y_gate_p + 3.435}]
    set riser [expr {$x - 1.525}]
    rect met2 [expr {$riser - 0.15}] [expr {$y_inv_p - 0.22}] [expr {$first + 0.575}] [expr {$y_inv_p + 0.08}]
    rect met2 [expr {$riser - 0.15}] [expr {$y_inv_p - 0.22}] [expr {$riser + 0.15}] [expr {$y_gate_p - 2.2}]
    via1 $riser [expr {$y_gate_p - 2.2}]

    # nfet gate loop on the right, fed from the second inverter
    rect met1 [expr {$x + 1.40}] [expr {$y_gate_n - 3.39}] [expr {$x + 1.65}] [expr {$y_gate_n + 3.39}]
    rect met1 [expr {$x - 0.385}] [expr {$y_gate_n - 3.39}] [expr {$x + 1.65}] [expr {$y_gate_n - 3.16}]
    rect met1 [expr {$x + 0.095}] [expr {$y_gate_n + 3.16}] [expr {$x + 1.65}] [expr {$y_gate_n + 3.39}]
    set riser [expr {$x + 1.55}]
    rect met2 [expr {$riser - 0.15}] [expr {$y_inv_p - 0.27}] [expr {$riser + 0.15}] [expr {$y_gate_n - 1.6}]
    via1 $riser [expr {$y_gate_n - 1.6}]
}

# columns
set pitch 6.0
set x_first 1.2
gate_column bias $x_first sel_bias vmon
gate_column ref [expr {$x_first + $pitch}] sel_ref ref_det
gate_column out [expr {$x_first + 2 * $pitch}] sel_out out_det

# discharge switch: drain on ATEST, source and body on vss
set x0 [expr {$x_first + 3 * $pitch}]
lassign [decode dis $x0 atest_dis] first second
set x [expr {$x0 + 2.1}]
device disn nfet_01v8 $x $y_discharge w 4 l 0.15 nf 1
rect viali [expr {$x - 0.6}] [expr {$y_discharge + 2.70}] [expr {$x + 0.6}] [expr {$y_discharge + 2.87}]
rect met1 [expr {$x - 0.145}] [expr {$y_discharge - 2.39}] [expr {$x + 1.75}] [expr {$y_discharge - 2.16}]
set riser [expr {$x + 1.55}]
rect met2 [expr {$riser - 0.15}] [expr {$y_inv_p - 0.27}] [expr {$riser + 0.15}] [expr {$y_discharge - 2.275}]
via1 $riser [expr {$y_discharge - 2.275}]
strip_via [expr {$x - 0.22}] [expr {$y_discharge - 1.77}] [expr {$y_discharge - 0.77}]
rect met2 [expr {$x - 0.35}] $y_atest [expr {$x - 0.09}] [expr {$y_discharge - 0.67}]
via2 [expr {$x - 0.22}] $y_atest
rect met1 [expr {$x - 0.2}] [expr {$y_discharge + 2.16}] [expr {$x + 0.2}] [expr {$y_discharge + 2.39}]
rect met1 [expr {$x + 0.105}] [expr {$y_discharge + 1.0}] [expr {$x + 0.85}] [expr {$y_discharge + 2.0}]
rect met1 [expr {$x + 0.6}] [expr {$y_discharge + 1.0}] [expr {$x + 0.85}] [lindex $vss_high 0]

# ATEST bus on met3 out to the right edge
rect met3 [expr {$x_first + 1.85}] [expr {$y_atest - 0.25}] $width [expr {$y_atest + 0.25}]
port_box atest met3 [expr {$width - 0.6}] [expr {$y_atest - 0.25}] $width [expr {$y_atest + 0.25}]

# rails: two vss rails joined by a met2 strap on the left edge, vdda between them
rect met1 0.0 [lindex $vss_low 0] $width [lindex $vss_low 1]
rect met1 0.0 [lindex $vss_high 0] $width [lindex $vss_high 1]
rect met1 0.0 [lindex $vdda_rail 0] $width [lindex $vdda_rail 1]
rect met2 0.0 0.0 0.6 [lindex $vss_high 1]
rect via1 0.17 0.12 0.43 0.38
rect via1 0.17 22.44 0.43 22.7
port_box vss met2 0.0 0.0 0.6 0.6
rect met2 [expr {$width - 0.6}] [lindex $vdda_rail 0] $width [lindex $vdda_rail 1]
rect via1 [expr {$width - 0.43}] 5.89 [expr {$width - 0.17}] 6.41
port_box vdda met2 [expr {$width - 0.6}] [lindex $vdda_rail 0] $width [lindex $vdda_rail 1]

# one nwell over every pfet, so that no two wells sit closer than their spacing
rect nwell 0.0 2.975 $width 14.31

select top cell
puts "atest_mux bbox [box values]"
gds write atest_mux
quit -noprompt
