# Stock OpenROAD flow on lna_seq, shared by scripts/flow.tcl and scripts/seq_reset.tcl

package require Tcl 8.6

namespace eval orfs {
    variable config [file normalize [file join [file dirname [info script]] config.mk]]
}

proc orfs::flow_home {} {
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        set home $::env(FLOW_HOME)
    } else {
        set home /opt/orfs/flow
    }
    if {![file readable [file join $home Makefile]]} {
        error "no OpenROAD flow Makefile under $home"
    }
    return $home
}

# CI runs other benches beside the flow, so it takes two cores at most.
proc orfs::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        error "nproc gave no core count"
    }
    return [expr {min($count, 2)}]
}

# Runs one make target of the flow in a fresh work folder. Returns the
# results, reports and logs folders, and fails if make does.
proc orfs::run {work_home target log} {
    variable config
    set home [flow_home]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file delete -force $work_home
    file mkdir $work_home

    set command [list make -f [file join $home Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work_home NUM_CORES=[cores] $target]
    if {[catch {exec {*}$command >& $log} message]} {
        set tail [exec tail -n 30 $log]
        error "flow target $target failed (see $log):\n$tail"
    }

    set folders [dict create]
    foreach kind {results reports logs} {
        dict set folders $kind [file join $work_home $kind sky130hd lna_seq base]
    }
    return $folders
}
