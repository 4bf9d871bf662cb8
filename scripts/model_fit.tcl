# Rational fits of simulated responses, for the model bench

package require Tcl 8.6

namespace eval fit {}

# complex numbers as {re im}
proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc fit::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# polynomial with real coefficients, lowest power first, at a complex point
proc fit::polyval {coefficients s} {
    set value {0.0 0.0}
    for {set k [expr {[llength $coefficients] - 1}]} {$k >= 0} {incr k -1} {
        set value [cmul $value $s]
        lset value 0 [expr {[lindex $value 0] + [lindex $coefficients $k]}]
    }
    return $value
}

# least squares by the normal equations, columns scaled to unit length first
proc fit::solve {rows rhs} {
    set columns [llength [lindex $rows 0]]
    set scale {}
    for {set c 0} {$c < $columns} {incr c} {
        set sum 0.0
        foreach row $rows { set sum [expr {$sum + [lindex $row $c] ** 2}] }
        if {$sum <= 0} { error "column $c of the fit is empty" }
        lappend scale [expr {1.0 / sqrt($sum)}]
    }
    set a {}
    set b {}
    for {set i 0} {$i < $columns} {incr i} {
        set line {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum * [lindex $scale $i] * [lindex $scale $j]}]
        }
        lappend a $line
        set sum 0.0
        foreach row $rows value $rhs { set sum [expr {$sum + [lindex $row $i] * $value}] }
        lappend b [expr {$sum * [lindex $scale $i]}]
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $columns} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $a $pivot $k]) < 1e-300} { error "singular fit" }
        if {$pivot != $k} {
            set swap [lindex $a $k]; lset a $k [lindex $a $pivot]; lset a $pivot $swap
            set swap [lindex $b $k]; lset b $k [lindex $b $pivot]; lset b $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $columns} {incr i} {
            set factor [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j < $columns} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
        }
    }
    set x [lrepeat $columns 0.0]
    for {set i [expr {$columns - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    set result {}
    foreach value $x factor $scale { lappend result [expr {$value * $factor}] }
    return $result
}

# H(s) = N(s) / (1 + d1 s + ...) over points {w re im}, s = j w, by Sanathanan-Koerner
# iterations. Returns {numerator denominator}, lowest power first.
proc fit::rational {points numerator_order denominator_order {iterations 12}} {
    set powers {{1 0} {0 1} {-1 0} {0 -1}}
    set weights [lrepeat [llength $points] 1.0]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set rows {}
        set rhs {}
        foreach point $points weight $weights {
            lassign $point w re im
            set real_row {}
            set imag_row {}
            for {set k 0} {$k <= $numerator_order} {incr k} {
                lassign [lindex $powers [expr {$k % 4}]] pr pi
                lappend real_row [expr {$weight * $w ** $k * $pr}]
                lappend imag_row [expr {$weight * $w ** $k * $pi}]
            }
            for {set k 1} {$k <= $denominator_order} {incr k} {
                set term [cmul [list $re $im] [lindex $powers [expr {$k % 4}]]]
                lappend real_row [expr {-$weight * $w ** $k * [lindex $term 0]}]
                lappend imag_row [expr {-$weight * $w ** $k * [lindex $term 1]}]
            }
            lappend rows $real_row $imag_row
            lappend rhs [expr {$weight * $re}] [expr {$weight * $im}]
        }
        set x [solve $rows $rhs]
        set numerator [lrange $x 0 $numerator_order]
        set denominator [concat 1.0 [lrange $x [expr {$numerator_order + 1}] end]]
        set weights {}
        foreach point $points {
            lappend weights [expr {1.0 / [cabs [polyval $denominator [list 0.0 [lindex $point 0]]]]}]
        }
    }
    return [list $numerator $denominator]
}

# roots of a real polynomial, lowest power first, by Durand-Kerner
proc fit::roots {coefficients} {
    set order [expr {[llength $coefficients] - 1}]
    set lead [lindex $coefficients end]
    set monic {}
    foreach c $coefficients { lappend monic [expr {$c / $lead}] }
    set guesses {}
    for {set k 0} {$k < $order} {incr k} {
        lappend guesses [list [expr {0.4 + 0.9 * cos(1.1 * $k + 0.3) * (1 + $k)}] [expr {0.9 * sin(1.1 * $k + 0.3) * (1 + $k)}]]
    }
    for {set pass 0} {$pass < 500} {incr pass} {
        set moved 0.0
        for {set k 0} {$k < $order} {incr k} {
            set root [lindex $guesses $k]
            set denominator {1.0 0.0}
            for {set j 0} {$j < $order} {incr j} {
                if {$j == $k} continue
                set other [lindex $guesses $j]
                set denominator [cmul $denominator [list [expr {[lindex $root 0] - [lindex $other 0]}] [expr {[lindex $root 1] - [lindex $other 1]}]]]
            }
            set step [cdiv [polyval $monic $root] $denominator]
            set root [list [expr {[lindex $root 0] - [lindex $step 0]}] [expr {[lindex $root 1] - [lindex $step 1]}]]
            lset guesses $k $root
            set moved [expr {max($moved, [cabs $step] / max(1.0, [cabs $root]))}]
        }
        if {$moved < 1e-14} break
    }

    # clean conjugate pairs and real roots
    set result {}
    foreach root $guesses {
        lassign $root re im
        if {abs($im) < 1e-9 * max(1.0, abs($re))} { set im 0.0 }
        lappend result [list $re $im]
    }
    return [lsort -real -index 1 -decreasing $result]
}

# worst error in dB and degrees of a fit over its points
proc fit::worst_error {points numerator denominator} {
    set worst_db 0.0
    set worst_deg 0.0
    foreach point $points {
        lassign $point w re im
        set s [list 0.0 $w]
        set model [cdiv [polyval $numerator $s] [polyval $denominator $s]]
        set ratio [cdiv $model [list $re $im]]
        set worst_db [expr {max($worst_db, abs(20.0 * log10([cabs $ratio])))}]
        set worst_deg [expr {max($worst_deg, abs(atan2([lindex $ratio 1], [lindex $ratio 0]) * 180 / 3.14159265358979))}]
    }
    return [list $worst_db $worst_deg]
}

# real polynomial with the given roots and a constant term of 1, lowest power first
proc fit::from_roots {roots} {
    set product {{1.0 0.0}}
    foreach root $roots {
        lassign $root re im
        set next [lrepeat [expr {[llength $product] + 1}] {0.0 0.0}]
        for {set k 0} {$k < [llength $product]} {incr k} {
            set term [lindex $product $k]
            lset next [expr {$k + 1}] [list [expr {[lindex $next $k+1 0] + [lindex $term 0]}] \
                                             [expr {[lindex $next $k+1 1] + [lindex $term 1]}]]
            set shifted [cmul $term [list [expr {-$re}] [expr {-$im}]]]
            lset next $k [list [expr {[lindex $next $k 0] + [lindex $shifted 0]}] \
                               [expr {[lindex $next $k 1] + [lindex $shifted 1]}]]
        }
        set product $next
    }
    set constant [lindex $product 0 0]
    if {$constant == 0} {
        error "a root at the origin: $roots"
    }
    set coefficients {}
    foreach term $product { lappend coefficients [expr {[lindex $term 0] / $constant}] }
    return $coefficients
}

# numerator alone for a fixed denominator, least squares on N(j w) / D(j w) against the points
proc fit::numerator {points numerator_order denominator} {
    set powers {{1 0} {0 1} {-1 0} {0 -1}}
    set rows {}
    set rhs {}
    foreach point $points {
        lassign $point w re im
        set inverse [cdiv {1.0 0.0} [polyval $denominator [list 0.0 $w]]]
        set real_row {}
        set imag_row {}
        for {set k 0} {$k <= $numerator_order} {incr k} {
            set term [cmul [lindex $powers [expr {$k % 4}]] $inverse]
            lappend real_row [expr {$w ** $k * [lindex $term 0]}]
            lappend imag_row [expr {$w ** $k * [lindex $term 1]}]
        }
        lappend rows $real_row $imag_row
        lappend rhs $re $im
    }
    return [solve $rows $rhs]
}

# A rational fit whose poles all lie in the left half-plane. A pole that the fit
# puts on the right, usually a spare one far above the points, is mirrored to
# the left, which keeps its magnitude response, and the numerator is fitted
# again to take up its phase. Returns {numerator denominator mirrored}.
proc fit::stable_rational {points numerator_order denominator_order} {
    lassign [rational $points $numerator_order $denominator_order] numerator denominator
    set poles {}
    set mirrored 0
    foreach pole [roots $denominator] {
        lassign $pole re im
        if {$re >= 0} {
            set re [expr {-$re}]
            incr mirrored
        }
        lappend poles [list $re $im]
    }
    if {$mirrored > 0} {
        set denominator [from_roots $poles]
        set numerator [numerator $points $numerator_order $denominator]
    }
    return [list $numerator $denominator $mirrored]
}
