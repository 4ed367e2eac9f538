# Extracted nets of rings

# Extracts each ring named in ARUTILE_CELLS, from ARUTILE_MAG or build/mag,
# flat into ARUTILE_OUT. The sign-off's LVS refuses a schematic with no
# device, so a ring without contents is judged from this netlist, and the
# .ext file beside it names the substrate node.
set out $::env(ARUTILE_OUT)
set folder build/mag
if {[info exists ::env(ARUTILE_MAG)]} {
    set folder $::env(ARUTILE_MAG)
}
file mkdir $out
addpath build/mag
foreach name $::env(ARUTILE_CELLS) {
    load [file join $folder $name]
    flatten ${name}_flat
    load ${name}_flat
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -p $out -o [file join $out $name.spice]
    puts "arutile: extracted $name"
}
