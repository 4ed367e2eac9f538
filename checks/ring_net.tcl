# Extracted net of a p-tap ring

# Extracts each ring named in ARUTILE_CELLS flat into ARUTILE_OUT, because the
# sign-off's LVS refuses a schematic with no device and a ring holds none.
set out $::env(ARUTILE_OUT)
file mkdir $out
foreach name $::env(ARUTILE_CELLS) {
    load [file join build mag $name]
    flatten ${name}_flat
    load ${name}_flat
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -p $out -o [file join $out $name.spice]
    puts "arutile: extracted $name"
}
