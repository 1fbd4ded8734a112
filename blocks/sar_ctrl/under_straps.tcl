# Strap test of the grid: one double-height cell of ours fixed under every VSS TopMetal1
# strap, where the strap's via stack lands on the cell's VSS rails. Sourced after pdngen.
set orc_cells {aon_buf_x2 iso_and_x1 rdffr_x1 sw_hdr_x8}

set block [ord::get_db_block]
set core [$block getCoreArea]
set vss [$block findNet VSS]
set topmetal1 [[ord::get_db_tech] findLayer TopMetal1]

# rows: the lowest row's line is VSS, and a double-height cell starts on every second row
set rows [lsort -integer -unique [lmap row [$block getRows] {lindex [$row getOrigin] 1}]]
set row_height [expr {[lindex $rows 1] - [lindex $rows 0]}]
set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set pairs [expr {[llength $rows] / 2}]

# VSS strap columns inside the core
set columns {}
foreach swire [$vss getSWires] {
    foreach box [$swire getWires] {
        if {[$box isVia] || [$box getTechLayer] ne $topmetal1} { continue }
        if {[$box getDY] <= [$box getDX]} { continue }
        if {[$box xMin] < [$core xMin] || [$box xMax] > [$core xMax]} { continue }
        lappend columns [expr {([$box xMin] + [$box xMax]) / 2}]
    }
}
set columns [lsort -integer -unique $columns]
if {[llength $columns] == 0} {
    error "under_straps: no VSS strap crosses the core"
}

# our double-height instances
set tall {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[lsearch -exact $orc_cells [$master getName]] >= 0 && [$master getHeight] == 2 * $row_height} {
        lappend tall $inst
    }
}
set tall [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $tall]
if {[llength $tall] < [llength $columns]} {
    error "under_straps: [llength $columns] VSS strap columns but only [llength $tall] double-height cells"
}

# one cell centred under each column, on its own row pair, unflipped and flipped in turn
set index 0
foreach column $columns {
    set inst [lindex $tall $index]
    set width [[$inst getMaster] getWidth]
    set sites [expr {($column - $width / 2 - [$core xMin]) / $site_width}]
    set x [expr {[$core xMin] + $sites * $site_width}]
    set y [expr {[lindex $rows 0] + 2 * $row_height * (($index + 1) % $pairs)}]
    set orient [lindex {R0 MY} [expr {$index % 2}]]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    puts "under_straps: [$inst getName] ([[$inst getMaster] getName], $orient) at [expr {$x / 1000.0}] [expr {$y / 1000.0}] under the strap at [expr {$column / 1000.0}]"
    incr index
}
