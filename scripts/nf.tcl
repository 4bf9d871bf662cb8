#!/usr/bin/env tclsh
# Noise figure from ngspice's input-referred noise, source at 290 K

package require Tcl 8.6

namespace eval nf {
    variable boltzmann 1.380649e-23
    variable t_ref 290.0
}

proc nf::fail {message} {
    puts stderr "nf.tcl: $message"
    exit 1
}

# Reads wrdata output: frequency and inoise_spectrum (V/sqrt(Hz)) on each line.
proc nf::read_noise {path} {
    if {![file readable $path]} {
        error "no noise data at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            error "line $line_number has [llength $fields] field(s): $line"
        }
        lassign $fields frequency density
        foreach value [list $frequency $density] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "line $line_number is not numeric: $line"
            }
        }
        if {$frequency <= 0 || $density <= 0} {
            error "line $line_number has a frequency or density that is not positive: $line"
        }
        lappend points [list $frequency $density]
    }
    if {[llength $points] == 0} {
        error "no noise points in $path"
    }
    return $points
}

# F = 1 + (vn^2 - 4kT Rs) / (4k T0 Rs): the source's own noise at the simulation
# temperature is taken out and put back at 290 K.
proc nf::figure_db {density source_ohm temp_kelvin} {
    variable boltzmann
    variable t_ref
    set source_sim [expr {4.0 * $boltzmann * $temp_kelvin * $source_ohm}]
    set source_ref [expr {4.0 * $boltzmann * $t_ref * $source_ohm}]
    set factor [expr {1.0 + ($density * $density - $source_sim) / $source_ref}]
    if {$factor < 1.0} {
        error "noise below the source's own ($factor): wrong source resistance or temperature"
    }
    return [expr {10.0 * log10($factor)}]
}

# Worst noise figure in the band, and where it lies.
proc nf::worst_in_band {points source_ohm temp_kelvin band_low band_high} {
    set tolerance [expr {1e-6 * $band_high}]
    set low_seen 0
    set high_seen 0
    set worst ""
    set worst_frequency ""
    foreach point $points {
        lassign $point frequency density
        if {$frequency <= $band_low + $tolerance} {set low_seen 1}
        if {$frequency >= $band_high - $tolerance} {set high_seen 1}
        if {$frequency < $band_low - $tolerance || $frequency > $band_high + $tolerance} continue
        set value [figure_db $density $source_ohm $temp_kelvin]
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set worst_frequency $frequency
        }
    }
    if {!$low_seen || !$high_seen || $worst eq ""} {
        error "the noise data do not span $band_low to $band_high Hz"
    }
    return [list $worst $worst_frequency]
}

proc nf::main {argv} {
    global env
    set source_ohm 50.0
    set temp_celsius ""
    set band_low 3.1e9
    set band_high 4.8e9
    set path ""
    if {[info exists env(SIGNOFF_TEMP)]} {set temp_celsius $env(SIGNOFF_TEMP)}
    if {[info exists env(SIGNOFF_DIR)]} {set path [file join $env(SIGNOFF_DIR) noise.dat]}

    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            -rs   {set argv [lassign $argv source_ohm]}
            -temp {set argv [lassign $argv temp_celsius]}
            -band {set argv [lassign $argv band_low band_high]}
            default {
                if {[string match -* $option]} {fail "unknown option $option"}
                set path $option
            }
        }
    }
    if {$path eq ""} {fail "no noise file given"}
    if {![string is double -strict $temp_celsius]} {fail "no simulation temperature given"}
    if {![string is double -strict $source_ohm] || $source_ohm <= 0} {
        fail "bad source resistance $source_ohm"
    }

    if {[catch {
        set points [read_noise $path]
        lassign [worst_in_band $points $source_ohm [expr {$temp_celsius + 273.15}] \
                     $band_low $band_high] worst worst_frequency
    } message]} {
        fail $message
    }
    puts [format "nf_max_db = %.4f" $worst]
    puts [format "nf_worst_ghz = %.4f" [expr {$worst_frequency / 1e9}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    nf::main $argv
}
