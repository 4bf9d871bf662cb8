# conb_1 beside some cells breaks npc.2, so it keeps one site clear on each side
set tie_masters {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        if {[string match sky130_fd_sc_hd__conb_* [$master getName]]} {
            lappend tie_masters [$master getName]
        }
    }
}
if {[llength $tie_masters] > 0} {
    set_placement_padding -masters $tie_masters -left 1 -right 1
}
