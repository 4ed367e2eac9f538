# Drawing with a layer name the kit does not know, through the helper
grid::start probe_unknown
grid::paint lvtn 0 0 1 1
