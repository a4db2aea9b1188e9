# a DDS netlist of the kit's cells, placed, with parasitics estimated from the placement
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog synth.v
link_design dds

initialize_floorplan -die_area {0 0 80 80} -core_area {10 10 70 70} -site CoreSite
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement

set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
estimate_parasitics -placement -spef_file placed.spef
write_db placed.odb
write_verilog placed.v
