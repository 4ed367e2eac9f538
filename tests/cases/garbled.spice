* garbled: a device line without its sizes
.subckt garbled da db ga gb s vss
XA0 da ga s vss sky130_fd_pr__nfet_01v8_lvt W=1
.ends garbled
