# Places the mixed netlist. The caller sets lefs, libs, netlist, odb and additional_sites.
foreach lef $lefs { read_lef $lef }
foreach lib $libs { read_liberty $lib }
read_verilog $netlist
link_design mixed

if {$additional_sites eq ""} {
    initialize_floorplan -utilization 50 -aspect_ratio 1 -core_space 1.0 -site CoreSite
} else {
    initialize_floorplan -utilization 50 -aspect_ratio 1 -core_space 1.0 -site CoreSite \
        -additional_sites $additional_sites
}

# IO pins stay unplaced; only the rows matter here
global_placement -skip_io -density 0.6
detailed_placement
check_placement
write_db $odb
