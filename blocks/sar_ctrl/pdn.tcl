# Dual-supply grid of a switched block. VDDV lives on the Metal1 rails alone, joined by a
# Metal2 and Metal3 ring outside the rows. VDD reaches our cells on 0.64 um Metal3 stripes
# along every VDDV line, tied to the TopMetal1 straps and the TopMetal ring; the cuts from
# the stripes to the cells' VDD tracks come later, in vdd_cuts.tcl.
set orc_cells {aon_buf_x2 iso_and_x1 rdffr_x1 sw_hdr_x8}
set row_height 3.78
set stripe_width 0.64

# supply nets
set block [ord::get_db_block]
foreach {name type} {VDD POWER VDDV POWER VSS GROUND} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        set net [odb::dbNet_create $block $name]
    }
    $net setSpecial
    $net setSigType $type
}

# Kit cells name their top rail VDD, which is VDDV in this block. Our instances are
# dont_touch, which global_connect skips, so their supply pins are joined here by name.
add_global_connection -net VDDV -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set own 0
foreach inst [$block getInsts] {
    if {[lsearch -exact $orc_cells [[$inst getMaster] getName]] < 0} { continue }
    set kept [$inst isDoNotTouch]
    $inst setDoNotTouch 0
    foreach iterm [$inst getITerms] {
        set pin [[$iterm getMTerm] getName]
        if {[lsearch -exact {VDD VDDV VSS} $pin] >= 0} {
            $iterm connect [$block findNet $pin]
        }
    }
    $inst setDoNotTouch $kept
    incr own
}
puts "pdn: supply pins of $own instances of our cells joined by name"

# grid
set_voltage_domain -name CORE -power VDDV -ground VSS -secondary_power VDD
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal2 TopMetal1 TopMetal2}

add_pdn_ring -grid grid -layers {Metal2 Metal3} -widths 2.0 -spacings 1.0 -core_offsets 2.0 -nets VDDV
add_pdn_ring -grid grid -layers {TopMetal1 TopMetal2} -widths 5.0 -spacings 2.0 -core_offsets 9.0 -nets {VDD VSS}

add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -nets VDDV -extend_to_core_ring
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -nets VSS
add_pdn_stripe -grid grid -layer Metal3 -width $stripe_width -pitch [expr {2 * $row_height}] \
    -offset $row_height -nets VDD -extend_to_core_ring
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 25.2 -offset 6.0 -nets {VSS VDD} -extend_to_core_ring

add_pdn_connect -grid grid -layers {Metal1 Metal2}
add_pdn_connect -grid grid -layers {Metal2 Metal3}
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {Metal3 TopMetal1}
add_pdn_connect -grid grid -layers {TopMetal1 TopMetal2}
