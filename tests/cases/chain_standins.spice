* Stand-in chain for the chain bench: each output edge an RC exponential, so
* that the 20-80 % time into C is R C ln 4
.param r_up = 500 r_down = 500
.subckt chain_4 in out vdd vss
* The lower switch reads v(vss) - v(in) against -vdd / 2, so that it closes
* while in is below vdd / 2 and the two switches never close together.
.model switch_up sw vt={vdd / 2} vh=0 ron={r_up} roff=1e12
.model switch_down sw vt={-vdd / 2} vh=0 ron={r_down} roff=1e12
sup out vdd in vss switch_up
sdown out vss vss in switch_down
.ends
