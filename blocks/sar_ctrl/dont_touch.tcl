# Keep our cells and the always-on and isolated nets away from the resizer and from
# eliminate_dead_logic, which would remove the aon_buf_x2 whose outputs are not used yet.
# Only the always-on and isolating outputs are frozen, so the nets of other outputs of our
# cells stay open to repair.
set orc_cells {aon_buf_x2 iso_and_x1 rdffr_x1 sw_hdr_x8}
set frozen_outputs {aon_buf_x2 X iso_and_x1 Y}
set orc_nets {}

set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {[lsearch -exact $orc_cells $master] < 0} { continue }
    set_dont_touch [get_cells [$inst getName]]
    if {![dict exists $frozen_outputs $master]} { continue }
    set net [[$inst findITerm [dict get $frozen_outputs $master]] getNet]
    if {$net ne "NULL"} {
        lappend orc_nets [$net getName]
    }
}

# always-on inputs
foreach port {sleep iso ret_n} {
    set bterm [$block findBTerm $port]
    if {$bterm eq "NULL" || [$bterm getNet] eq "NULL"} {
        error "dont_touch: the always-on port $port is missing"
    }
    lappend orc_nets [[$bterm getNet] getName]
}

foreach name [lsort -unique $orc_nets] {
    set_dont_touch [get_nets $name]
}
puts "dont_touch: [llength [lsort -unique $orc_nets]] always-on and isolated nets"
