* C-V of the coupling capacitors

* Capacitor a is placed once for each step of the voltage across it, which is
* the gate plate less the well plate (negative with the gate below the well).
* The well plate stays at the input common mode, vdd - 0.3 V.
* Capacitor b sits at its own bias with its gate plate at vdd - 0.34 V.

.param common = {vdd - 0.3}
.param gate_bias = {vdd - 0.34}

* bias of capacitor b
vwb wb 0 {common}
vgb gb 0 {gate_bias}

* capacitor a from -0.4 to +0.4 V across
xcap_m0p4 ga_m0p4 gb wa_m0p4 wb cap_pair_20
vga_m0p4 ga_m0p4 0 dc {common - 0.4} ac 1
vwa_m0p4 wa_m0p4 0 dc {common}

xcap_m0p3 ga_m0p3 gb wa_m0p3 wb cap_pair_20
vga_m0p3 ga_m0p3 0 dc {common - 0.3} ac 1
vwa_m0p3 wa_m0p3 0 dc {common}

xcap_m0p2 ga_m0p2 gb wa_m0p2 wb cap_pair_20
vga_m0p2 ga_m0p2 0 dc {common - 0.2} ac 1
vwa_m0p2 wa_m0p2 0 dc {common}

xcap_m0p1 ga_m0p1 gb wa_m0p1 wb cap_pair_20
vga_m0p1 ga_m0p1 0 dc {common - 0.1} ac 1
vwa_m0p1 wa_m0p1 0 dc {common}

xcap_zero ga_zero gb wa_zero wb cap_pair_20
vga_zero ga_zero 0 dc {common} ac 1
vwa_zero wa_zero 0 dc {common}

xcap_p0p1 ga_p0p1 gb wa_p0p1 wb cap_pair_20
vga_p0p1 ga_p0p1 0 dc {common + 0.1} ac 1
vwa_p0p1 wa_p0p1 0 dc {common}

xcap_p0p2 ga_p0p2 gb wa_p0p2 wb cap_pair_20
vga_p0p2 ga_p0p2 0 dc {common + 0.2} ac 1
vwa_p0p2 wa_p0p2 0 dc {common}

xcap_p0p3 ga_p0p3 gb wa_p0p3 wb cap_pair_20
vga_p0p3 ga_p0p3 0 dc {common + 0.3} ac 1
vwa_p0p3 wa_p0p3 0 dc {common}

xcap_p0p4 ga_p0p4 gb wa_p0p4 wb cap_pair_20
vga_p0p4 ga_p0p4 0 dc {common + 0.4} ac 1
vwa_p0p4 wa_p0p4 0 dc {common}

* well plate of capacitor a
* The gate plate carries the same AC as the well plate, so the MOS capacitor
* passes no current and the source reads the well's other capacitance alone.
xwell ga_well gb wa_well wb cap_pair_20
vga_well ga_well 0 dc {gate_bias} ac 1
vwa_well wa_well 0 dc {common} ac 1

.control
ac lin 1 10meg 10meg

let fingers = 20
let omega = 2 * pi * 10e6

* Read capacitor a from the current that returns through its well plate
let caps = unitvec(9)
let index = 0
foreach step m0p4 m0p3 m0p2 m0p1 zero p0p1 p0p2 p0p3 p0p4
  let cap = imag(i(vwa_{$step})) / omega * 1e15
  if (cap > 0) and (cap < 1e6)
    let finger = cap / fingers
    let caps[index] = cap
    let index = index + 1
    echo "cap_{$step}_ff = $&cap"
    echo "finger_{$step}_ff = $&finger"
  else
    echo "Error: capacitor a reads no capacitance at step $step"
    quit 1
  end
end

* Take the extremes of the sweep against the value at 0 V
let least = vecmin(caps)
let greatest = vecmax(caps)
let zero = imag(i(vwa_zero)) / omega * 1e15
let spread = (greatest - least) / zero * 100
echo "fingers = $&fingers"
echo "cap_least_ff = $&least"
echo "cap_greatest_ff = $&greatest"
echo "spread_pct = $&spread"

* Read the well plate against everything but its own gate plate
let well = -imag(i(vwa_well)) / omega * 1e15

* Accept a well of zero, as on the schematic, which has no n-well to substrate
* capacitance and reads a few 1e-15 fF either side of it.
if (well > -1e-6) and (well < 1e6)
  echo "well_ff = $&well"
else
  echo "Error: the well plate of capacitor a reads no valid capacitance"
  quit 1
end
.endc
.end
