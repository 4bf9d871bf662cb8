# The infer bench at tt as signoff runs it, shared by calibrate.tcl and infer_reltol.tcl

namespace eval ::infer {
    variable typical_dir [file join build signoff dobra_lna.sim.infer spec infer tt]
    variable typical_spice [file join build signoff dobra_lna.sim.infer spice]
}

# Runs the bench afresh unless reuse is set and a run with readings is there.
# Returns the empty string, or signoff's message when it exits non-zero.
proc ::infer::typical_run {reuse} {
    variable typical_dir
    if {$reuse && [file exists [file join $typical_dir readings.txt]]} {
        return ""
    }
    file delete -force $typical_dir
    if {[catch {exec signoff sim signoff/dobra_lna.toml infer --corner tt --samples 0 >@stdout 2>@stderr} message]} {
        return $message
    }
    return ""
}
