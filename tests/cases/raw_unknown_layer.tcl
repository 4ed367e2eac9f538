# Drawing with a layer name the kit does not know, straight through Magic
load probe_raw
box values 0um 0um 1um 1um
paint lvtn
