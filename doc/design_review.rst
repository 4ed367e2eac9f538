Design review
=============

The table below carries forward the ten findings of "Design review of the first plan", with the failing case, its severity, the fix that the arutile architecture now holds, and the test or run that covers it. So far the leaf cells, the pair, latch pair, mirror, resistor pair, p-tap ring, deep n-well ring, inverter chain and coupling capacitor pair tilers, the centroid test and the tap ring check with their planted faults, and the balance, mirror and chain testbenches are built. The chain bench covers finding 10 for the driver alone, and the tap ring check covers finding 4 on the rings of the library. The other findings concern the sizing script, the lo bench, the block layout and the CI time, so each of those rows names the check that will cover it and says that it is not built yet.

Findings of the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A latch run at 150 uA into 2 kOhm with the first study's small devices has a hold pair gm x R of only 1.7 at the clock peak. It free-runs near 4 GHz and does not divide a 300 mVpp clock at 1.344 GHz.
     - Blocks the block
     - Keep the study's current density and scale every latch device with the current. The sizing script requires division of a 150 mVpp clock at 1.0, 1.344 and 1.6 GHz at all 20 PVT points and reports the free-running frequency.
     - The sizing script's transients at the 20 points and the division row of the lo bench. Neither is built yet.
   * - 2
     - The converter outputs cross near 0.5 V while the first driver stage trips at 0.73 V. Duty falls to 43 to 46 %, and at 50 uA the outputs stick. No single converter current fits, because the bias spreads about 2:1 over the corners.
     - Fails duty_cycle and duty_cycle_range
     - Match the switching point of the first stage and the keeper to the converter crossing, and size the keeper at the weakest converter corner. The sizing script checks duty and toggling with the converter current 50 % low and 50 % high. A duty-cycle correction loop is the fallback and would get its own review.
     - The sizing script's duty and toggle checks and the duty rows of the lo bench. Neither is built yet.
   * - 3
     - With the load resistors cut to a quarter of their length the latch stops. Every crossing measure then fails and signoff voids the run, which does not count as a catch.
     - The fault check fails on every run
     - Duty is the time average of v > vdd / 2 over a fixed window, so a stuck output reads 0 or 100 % and fails the duty row as a figure. The edge cross-check accepts an output with no edges only where the printed measure also found none.
     - The load_quarter_length fault in the block's sign-off and a stuck-output case in the tests of the edge cross-check. Neither is built yet.
   * - 4
     - Tagging every pair as sensitive, converter pairs and bias mirror included, while only the latches are ringed makes the clean block fail its own tap ring check. The ring fault then cannot count as a catch.
     - Costs a day
     - Tag only cells that carry a matched small signal (latch, clock and converter input pairs). Every tagged instance sits inside a closed ring, a ring may hold several, and the check lists each instance with its ring.
     - The tap ring check (checks/tap_ring.tcl) and its ring_segment_deleted fault. tests/tap_ring.test runs the check on every ring of the primitives and the sweep, each of which lists its sensitive instance with its ring, and on drawn cases: two sensitive instances in one ring, one instance in each of two rings and in nested rings (each in both orders), a gap of one grid step, a ring one grid step inside its instance and an instance with no ring, which fail. The fault leaves out one tap of every p-tap ring, and the sign-off requires the check to report the gap in ptap_ring_small. The check on the clean block is not run yet, because the block is not laid out. The pair and latch pair tilers already tag their cells through the parameter ``sensitive``, which is on by default because they serve as latch, clock and converter input pairs. The mirror and resistor pair tilers leave it off, because they carry a bias or a load, and neither ring tiler ever tags its ring. A guarded cell keeps its own tag.
   * - 5
     - A symmetric latch starts only from round-off, 2.2 to 9.3 ns to 90 % swing at tt, so an early window measures start-up. An ``.ic`` on a missing net is dropped with only a warning, and under a layout fault signoff reaches only labelled nets.
     - Fails rows on the schematic sign-off
     - Kick both latches with a differential ``.ic`` on nets labelled in the top cell, and start measuring at a fixed time.
     - The lo bench in the spec runs and in every fault run. Not built yet.
   * - 6
     - On two cores, 131 block runs and 60 faulted runs at 30 s each take 53 minutes of simulation before DRC, LVS, extraction and the primitive sign-off. Loading the models takes about 8 s of every run.
     - Blocks every landing
     - Shorten the lo transient to about 9 ns after the kick, save only the measured nets, hold each run to 20 s, and run the 1.0 V stretch row at 1.344 GHz only (10 runs). Time one extracted run as soon as the block has a layout.
     - The timing of the first extracted block run and the duration of CI with the block in it. Not built yet, since the block has no layout.
   * - 7
     - A converter at 100 uA with a 2/0.35 pfet mirror at sf, -40 C, 1.14 V leaves its pair 36 mV of VDS against a vdsat of 148 mV. The output stays below 0.41 V and nothing downstream switches.
     - Fails a row
     - Widen the mirror to about 8/0.35 and include this point in the sizing script's VDS check.
     - The sizing script's VDS report at the 20 points. Not built yet.
   * - 8
     - A latch at 150 uA with a 4/0.5 tail at ss, 85 C, 1.14 V puts the tail about 65 mV below its vdsat and leaves the clock device 65 mV of VDS.
     - Costs a day
     - Widen the tail (24/0.5 in the present plan) and make the track and hold pairs at least as wide as the clock pair.
     - The sizing script's VDS report. Not built yet.
   * - 9
     - At ss, -40 C, 1.14 V with high R the swing is 0.81 of its nominal value, so 300 mV at tt becomes 243 mV there.
     - Minor
     - Set about 370 mV of I x R at tt. The swing at every point is reported rather than held, because a longer load takes VDS from the clock device.
     - The sizing script's swing report. Not built yet.
   * - 10
     - The first driver taper at sf, -40 C, 1.14 V with 30 fF of output wiring rises in 141 ps, only 9 ps inside the limit.
     - May fail rise_time after extraction
     - Size the last two stages at that point with extracted wiring and keep 30 ps of margin.
     - The chain bench prints the rise and fall of chain_4, extracted, with 30 fF of wiring added to the 150 fF load, at the 20 points of the chain_rise row. At the plan's widths the worst wired rise was 125.2 ps at ss, 85 C, 1.14 V and 122.0 ps at sf, -40 C, 1.14 V. With the last two stages at 8/24 and 16/64 um the worst was 114.1 ps, at ss, 85 C, 1.14 V (``signoff sim signoff/primitives.toml chain``, 2026-12-20). The rise_time row of the block sign-off is not built yet.

Second review of the plan
-------------------------

A second review of the plan raised two cases. Both were worked by reading the plan and the specification, and both held. Nothing was simulated, because the parts they concern are not built.

.. list-table::
   :header-rows: 1
   :widths: 3 34 14 27 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - The plan fixes the clock common mode at vdd - 0.28 V from an ideal source. The CML buffer that the plan names as the driver has a common mode of vdd - I x R / 2, which moves with the corner. At ss, 85 C, 1.14 V the track-side clock device has only 1.6 mV of VDS margin, so a real driver can take it out of saturation while every run with the ideal source passes.
     - May fail division in the block with a real driver
     - Later reviews replaced the ideal source with AC coupling. A MOS capacitor on each input passes the clock to the latches, and a replica sets the clock gates' bias VB in the middle of the latches' own window. The block accepts an external common mode from vdd - 0.55 to vdd - 0.10 V, and own rows hold division, duty and phase error at both ends of it.
     - Not built yet. Listed in signoff/pending as arutile:sizing:clock_coupling and the six iq_divider rows division_cm_high to phase_cm_low.
   * - 2
     - The via stack from the ring's metal1 vss to the metal3 vss strap is missing. Magic joins every p-tap through one substrate node, so the net still extracts as vss, LVS matches, the simulation sees an ideal short and the ring check passes. A missing vdd connection hides behind the n-well taps in the same way.
     - Costs headroom on silicon. About 0.64 mA returns through the substrate, which is 64 mV at 100 ohm against 1.6 mV of margin.
     - The tap ring check extracts a copy with the tap contacts removed and requires the metal of every ring and of every supply-connected device terminal to reach its vdd or vss pin.
     - The tap ring check extracts each layout with its tap contacts and without them and requires every tap and every gate, source and drain on a supply to stay on its pin. tests/tap_ring.test draws a ring whose via stack to a metal2 vss pin is missing. It extracts to the same netlist as the ring with the via stack, so LVS cannot tell them apart, and the check fails it, naming vss. The check passes on every ring of the primitives and the sweep. It found that the deep n-well ring around a chain reached vdd at its n-taps only through the wells, and the ring tiler now straps the chain's vdd to the n-tap band in metal2. The block is not laid out yet.
