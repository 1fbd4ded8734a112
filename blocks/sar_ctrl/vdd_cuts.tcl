# Two Via2 cuts where the Metal2 VDD track of each of our cells crosses its Metal3 VDD
# stripe. pdngen does not connect cell pins, so the cuts are drawn here as VDD special wires.
# Our cells are fixed first: the repair inside global routing may legalise again, and a cell
# moved after its cuts are drawn would lose its supply.
set orc_cells {aon_buf_x2 iso_and_x1 rdffr_x1 sw_hdr_x8}

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set vdd [$block findNet VDD]
if {$vdd eq "NULL"} {
    error "vdd_cuts: the block has no VDD net"
}
set metal2 [$tech findLayer Metal2]
set via2 [$tech findLayer Via2]
set metal3 [$tech findLayer Metal3]

proc um {value} {
    return [expr {round($value * [[ord::get_db_block] getDefUnits])}]
}

# two cuts of 0.19 um, 0.22 um apart across the track; 0.05 um end enclosure on Metal2 and Metal3
set cut [um 0.19]
set gap [um 0.22]
set via [$block findVia orc_via2_track]
if {$via eq "NULL"} {
    set via [odb::dbVia_create $block orc_via2_track]
    set half [expr {$cut + $gap / 2}]
    set end [expr {$cut / 2 + [um 0.05]}]
    odb::dbBox_create $via $metal2 [expr {-$half - [um 0.02]}] [expr {-$end}] [expr {$half + [um 0.02]}] $end
    odb::dbBox_create $via $via2 [expr {-$half}] [expr {-$cut / 2}] [expr {-$gap / 2}] [expr {$cut / 2}]
    odb::dbBox_create $via $via2 [expr {$gap / 2}] [expr {-$cut / 2}] $half [expr {$cut / 2}]
    odb::dbBox_create $via $metal3 [expr {-$half - [um 0.05]}] [expr {-$end}] [expr {$half + [um 0.05]}] $end
}

# VDD stripes
set stripes {}
foreach swire [$vdd getSWires] {
    foreach box [$swire getWires] {
        if {![$box isVia] && [$box getTechLayer] eq $metal3} {
            lappend stripes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
    }
}
if {[llength $stripes] == 0} {
    error "vdd_cuts: VDD has no Metal3 stripe"
}

set wire [odb::dbSWire_create $vdd ROUTED]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[lsearch -exact $orc_cells [$master getName]] < 0} { continue }
    set iterm [$inst findITerm VDD]
    if {$iterm eq "NULL"} { continue }
    if {[$iterm getNet] ne $vdd} {
        error "vdd_cuts: VDD of [$inst getName] is not on the VDD net"
    }
    $inst setPlacementStatus FIRM

    # the track in block coordinates
    set track {}
    foreach mpin [[$iterm getMTerm] getMPins] {
        foreach box [$mpin getGeometry] {
            lappend track [[$box getTechLayer] getName]
        }
    }
    if {$track ne "Metal2"} {
        error "vdd_cuts: VDD of [$master getName] is drawn on {$track}, not on one Metal2 track"
    }
    set rect [$iterm getBBox]
    set track [list [list [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]]
    lassign [lindex $track 0] x1 y1 x2 y2

    # the stripe that crosses the track over its whole width
    set found {}
    foreach stripe $stripes {
        lassign $stripe sx1 sy1 sx2 sy2
        if {$sx1 <= $x1 && $sx2 >= $x2 && $sy1 >= $y1 && $sy2 <= $y2} {
            lappend found $stripe
        }
    }
    if {[llength $found] != 1} {
        error "vdd_cuts: the VDD track of [$inst getName] at [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}] crosses [llength $found] stripes, not one"
    }
    lassign [lindex $found 0] sx1 sy1 sx2 sy2
    odb::dbSBox_create $wire $via [expr {($x1 + $x2) / 2}] [expr {($sy1 + $sy2) / 2}] STRIPE
    incr cells
}
puts "vdd_cuts: [expr {2 * $cells}] Via2 cuts under the VDD tracks of $cells cells"
