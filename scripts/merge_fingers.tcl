# Merge the fingers of each extracted transistor into one instance.
#
#   tclsh scripts/merge_fingers.tcl IN.spice OUT.spice
#
# Magic writes every finger of a multi-finger device as a transistor of its
# own. The extraction holds capacitance only, so fingers that share gate, body,
# the same pair of diffusion nets, the model and every size are in parallel on
# the very same nets and carry the same current. Each such group becomes one
# instance with m = N (ngspice multiplies the kit's subcircuit) and mult = N
# (the kit's models scale each mismatch draw by 1/sqrt(l*w*mult), so one draw
# has the spread of the mean of N). A finger's drain and source are taken in
# name order, swapping ad/as, pd/ps, nrd/nrs and sa/sb with them; the kit's
# BSIM4 devices are symmetric. Capacitors, resistors and every other line pass
# unchanged. A transistor line that is not plain name=number fails the run.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
}
lassign $argv in_path out_path
if {[catch {open $in_path r} in]} {
    fail "cannot read $in_path"
}
set text [read $in]
close $in

# join continuation lines
set lines {}
foreach line [split $text "\n"] {
    if {[string match "+*" $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# each drain-side parameter and its source-side partner
set partner {ad as as ad pd ps ps pd nrd nrs nrs nrd sa sb sb sa}

# A group is written where its first finger stood.
set out {}
set groups {}
set subckt ""
set merged 0
set transistors 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase "x*" [lindex $words 0]]
        || [llength $words] < 6
        || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        if {[string match -nocase ".subckt" [lindex $words 0]]} {
            set subckt [lindex $words 1]
        }
        lappend out [list line $line]
        continue
    }
    incr transistors
    lassign $words name d g s b model
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+[a-zA-Z]*)$} $word -> key value]} {
            fail "cannot read parameter '$word' of $name"
        }
        dict set params [string tolower $key] $value
    }
    if {[dict exists $params m] || [dict exists $params mult]} {
        fail "$name already has a multiplier"
    }
    if {[string compare $d $s] > 0} {
        lassign [list $s $d] d s
        set swapped [dict create]
        dict for {key value} $params {
            if {[dict exists $partner $key]} {
                set key [dict get $partner $key]
            }
            dict set swapped $key $value
        }
        set params $swapped
    }
    set sorted [lsort -stride 2 -index 0 $params]
    # fingers are merged only within one subcircuit
    set key [list $subckt $d $g $s $b $model $sorted]
    if {[dict exists $groups $key]} {
        dict with groups $key { incr count }
        incr merged
    } else {
        dict set groups $key [dict create name $name count 1]
        lappend out [list group $key]
    }
}

set result [list "* parallel fingers merged by scripts/merge_fingers.tcl from $in_path"]
foreach item $out {
    lassign $item kind value
    if {$kind eq "line"} {
        lappend result $value
        continue
    }
    set group [dict get $groups $value]
    lassign $value subckt d g s b model sorted
    set line "[dict get $group name] $d $g $s $b $model"
    foreach {k v} $sorted {
        append line " $k=$v"
    }
    set n [dict get $group count]
    if {$n > 1} {
        append line " mult=$n m=$n"
    }
    lappend result $line
}

if {[catch {open $out_path w} handle]} {
    fail "cannot write $out_path"
}
puts -nonewline $handle [join $result "\n"]
close $handle
puts "merge_fingers: $transistors transistors, [expr {$transistors - $merged}] after merging"
