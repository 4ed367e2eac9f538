* Decap unit: nfet_01v8_lvt with its gate on vdd
.subckt decap_nfet_w2_l1 vdd vss
XM0 vss vdd vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1
.ends decap_nfet_w2_l1
