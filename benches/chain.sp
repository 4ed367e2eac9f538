* Rise and fall time of the gate-driver chain

.param period = {1 / 672e6}

vdd vdd 0 {vdd}

* Drive the input at 672 MHz
* The pulse width is half a period less one edge time, so that the input is
* above mid-swing for half of each period.
vin in 0 pulse(0 {vdd} 0 50p 50p {period / 2 - 50p} {period})

* Load one chain with cload
xchain in out vdd 0 chain_4
cload out 0 {cload}

* Load a second chain on the same input with cload and 30 fF of output wiring
xchain_wired in out_wired vdd 0 chain_4
cwired out_wired 0 {cload + 30f}

.control
* Run three periods at steps of 1 ps at most
let period = 1 / 672e6
let tstop = 3 * period
tran 1p $&tstop 0 1p

* Write the waveforms for a second reading of the run
set wr_singlescale
set wr_vecnames
wrdata chain.data v(in) v(out) v(out_wired)

* Set the levels at 20 and 80 % of the supply
let supply = v(vdd)[0]
let low = 0.2 * supply
let high = 0.8 * supply

* Measure the second edge of each kind, leaving out start-up
* The chain's delay moves by up to half a period over the corners, so edges
* are counted from the start rather than taken after a fixed time, which can
* fall inside an edge.
meas tran rise_s trig v(out) val=$&low rise=2 targ v(out) val=$&high rise=2
meas tran fall_s trig v(out) val=$&high fall=2 targ v(out) val=$&low fall=2
meas tran rise_wired_s trig v(out_wired) val=$&low rise=2 targ v(out_wired) val=$&high rise=2
meas tran fall_wired_s trig v(out_wired) val=$&high fall=2 targ v(out_wired) val=$&low fall=2

* Print the times in ps
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let rise_wired_ps = rise_wired_s * 1e12
let fall_wired_ps = fall_wired_s * 1e12

echo "chain_4 into cload: rise $&rise_ps ps, fall $&fall_ps ps"
echo "chain_4 into cload and wiring: rise $&rise_wired_ps ps, fall $&fall_wired_ps ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_wired_ps = $&rise_wired_ps"
echo "fall_wired_ps = $&fall_wired_ps"
.endc
.end
