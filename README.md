# arutile

arutile is a library of analog layout for the SkyWater SKY130 process. Its leaf cells are drawn by hand in Magic, one .mag file each in cells/, and all of them sit on one placement grid so that they abut. Tcl tilers in tilers/ place the leaf cells into matched primitives and write a SPICE netlist beside every layout they draw. The library will later be proved by a quadrature LO divider built from these primitives. The divider runs at 1.2 V, takes a 1344 MHz differential clock and delivers I and Q at 672 MHz.

## What you need

The following tools must be on your PATH.

| Tool | Used for |
|---|---|
| Magic 8.3 | Drawing the leaf cells, running the tilers, DRC and extraction |
| netgen | LVS |
| ngspice | Testbenches |
| KLayout | The kit's DRC deck, which signoff runs |
| xschem | Schematics and the block's symbol |
| tclsh 8.6 with tcllib | The tests (tcltest) and scripts that run outside Magic |
| signoff | The machine's sign-off command |

The process kit is sky130A under $PDK_ROOT. Magic is always started in batch mode with the kit's startup file:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

`signoff` judges what the project has built and builds nothing itself. Only a run whose last line reads SIGNOFF PASS counts as signed off. A run that ends with SIGNOFF OPEN had failures, but every one of them is listed in signoff/pending, so it does not stop CI. It is still not a sign-off. Run `signoff help` for the rest of its options.

## Building and testing

You run everything from the top of the repository.

| Command | What it does |
|---|---|
| `make` | Builds every layout and netlist from source into build/ (build/mag/NAME.mag and build/spice/NAME.spice), the parameter sweep and the access cells included |
| `make test` | Runs the tcltest tests in tests/, then `signoff run signoff/primitives.toml`, and prints signoff/pending and tests/misses |
| `make tapring` | Runs the tap ring check on every ring in primitives/, writing its extractions into build/tap_ring |
| `make cells` | Redraws the committed leaf cells in cells/ from cells/leaf.tcl |

A ring in primitives/ is tiled after the cell it guards, because `make` reads the `around` parameter of its call. The leaf cells are committed, so you only need `make cells` after you change cells/leaf.tcl. Commit the redrawn cells together with the script. Everything in build/ is generated and is not committed.

A test case that fails and is kept as a known weakness is listed in tests/misses. It is printed by `make test` but does not fail the run.

## Repository

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one .mag each, and the script that draws them |
| tilers/ | Tiler procedures, one file per primitive kind, with the shared grid, geometry and netlist helpers |
| primitives/ | The three parameter sets of each tiler |
| sweep/ | The fixed parameter sweep of every tiler |
| access/ | The access cell of every primitive |
| checks/ | Layout checks written for the project |
| tests/ | Tests, with cases/ for inputs written here, fixtures/ for files taken from elsewhere, faults/ for planted bugs, and the misses list |
| benches/ | ngspice testbenches |
| signoff/ | Sign-off configurations, the specification and the pending list |
| doc/ | The design review table |

Three more folders will be added as the divider is built. sizing/ will hold the sizing script driven by ngspice sweeps at every corner, block/ the divider's schematic and tiling script, and views/ the xschem symbol, LEF and behavioural Verilog.

## Leaf cells

Every leaf cell is drawn by cells/leaf.tcl with Magic paint commands and no kit cell or device generator. Its frame is a whole number of 0.05 um grid steps, so neighbours abut without gaps. A finger has its source or drain contact column on the left and its gate in the middle, and the next finger's column closes it on the right, so neighbours share diffusion. Each finger carries gate straps in li and metal1 at both heads but contacts its gate at the top only. A finger placed upside down therefore joins the bottom strap, which is how the two devices of a pair reach separate gate nets.

| Cell | Contents |
|---|---|
| nfet_finger_w1_l0p15, nfet_finger_w2_l0p15 | One nfet_01v8_lvt gate, W 1 or 2 um, L 0.15 um, with its contact column |
| nfet_finger_w1_l0p5, nfet_finger_w2_l0p5 | The same at L 0.5 um, for mirrors and tails |
| pfet_finger_w1_l0p35, pfet_finger_w2_l0p35 | One pfet_01v8_lvt gate, L 0.35 um, in n-well |
| nfet_finger_w0p5_l0p15, pfet_finger_w0p5_l0p35 | Fingers of W 0.5 um for the narrow stages of the chain, which has no dummies, so none are drawn at this width |
| nfet_dummy_*, pfet_dummy_* | Dummy gate at a row end, tied in li to an outer column on the rail |
| nfet_end_*, pfet_end_* | The last contact column of a row |
| decap_nfet_w2_l1 | MOS decap unit: an nfet_01v8_lvt of W 2 um and L 1 um with its gate on vdd, and source, drain and body on vss |
| substrate_tap, nwell_tap | A p-tap or n-tap stripe with metal1 over the whole cell |
| ptap_corner | The corner piece of a p-tap ring |
| resistor_w0p69_l5p2 | One res_high_po_0p69 segment along y, with a contact head and a metal1 pad at each end |
| resistor_w0p35_l10p4 | One res_high_po_0p35 segment, for the high-value clock bias resistors |
| capacitor_finger_w6_l2 | One pfet_01v8_lvt gate of W 6 um and L 2 um in n-well, for the clock coupling capacitors, with an n-tap stripe along each long side |
| capacitor_dummy_w6_l2, capacitor_end_w6 | The dummy gate and the last contact column of a capacitor row |
| via_li_m1, via_m1_m2, via_m2_m3 | Via stacks, centred on their origin |

The resistor body is drawn 5.04 um long, because Magic extracts the model length of a res_high_po as the drawn body plus 0.16 um. Each segment is therefore sky130_fd_pr__res_high_po_0p69 with l=5.2, 2.97 kOhm in an ngspice operating point at tt, 27 C. Its heads are 2.18 um long, just over the 2.16 um that a poly resistor contact needs, so the frame of 1.2 x 9.4 um lies on the placement grid. The 0p35 segment has the same heads and a body drawn 10.24 um long, so it extracts as sky130_fd_pr__res_high_po_0p35 with l=10.4, 11.31 kOhm in an ngspice operating point at tt, 27 C. Seven segments in series make about 79 kOhm, the value of a clock bias resistor. Its frame is 0.9 x 14.6 um, keeping the 0.51 um space between bodies of the 0p69 segment.

The capacitor finger is the unit of the clock coupling capacitors. Its source and drain column, both n-tap stripes and the n-well are the well plate, and its gate is the other plate. The gate is contacted along its whole 2 um length under a metal1 strap, which a metal2 line takes up over the upper tap stripe to the top edge. The column runs down into the lower stripe in metal1, and a metal2 line over the column joins the two stripes, because the gate strap lies between the column and the upper stripe. The frame is 2.3 x 8 um. The stripes lie 0.15 um below and 0.65 um above the diffusion, so no point under the gate lies more than 3.58 um from a tap. In the dummy the gate is tied in li to an outer column, which joins both stripes in metal1 over the full height. The end cell is too narrow for tap contacts, so its stripes carry diffusion, li and metal1 alone.

The decap unit is 1.65 x 3.45 um. A p-tap stripe under a metal1 rail on vss runs along its bottom, and a metal1 rail on vdd that covers the gate contacts runs along its top. Both contact columns stand 0.1 um inside the cell's sides, and their metal1 runs out to the sides and down into the vss rail. Units placed side by side therefore share diffusion, and their rails and columns merge into one row under a supply strap, while every contact keeps its spacing across the joint. The unit is signed off as a listed cell against its own schematic, cells/decap_nfet_w2_l1.spice. tests/decap.test measures it at 15.5 fF at tt, 27 C and 1.2 V, against 16.65 fF by hand from its gate area and the model's oxide thickness. A row of three abutted units passed drc and lvs in a signoff run while the unit was drawn. That row is not part of the sign-off.

Magic accepts a layer name that it does not know with only a warning. The drawing helper therefore refuses such a name, and the batch launcher (tilers/magic.tcl) fails any run whose log reports one.

## Primitives

Eight tilers are built so far. Each runs inside Magic, refuses bad parameters with a message before it writes anything, and prints its progress as it goes.

The `pair` tiler places two matched devices from nfet_01v8_lvt or pfet_01v8_lvt fingers. It draws three patterns, all built from two-finger units:

| Pattern | Arrangement | Fingers a device |
|---|---|---|
| abab, interdigitated | Units alternate A B A B (AABBAABB for 4 fingers) | Even |
| abba, common centroid | Units in A B B A order in one row (AABBBBAA for 4 fingers) | Multiple of 4 |
| 2d, two-row common centroid | A B B A order in one row and B A A B in the other (AABB over BBAA for 4 fingers) | Multiple of 4 |

A unit is two fingers that share a drain, so every row starts and ends on the common source. The dummies at the row ends then load the source and not one of the matched drains.

The two rows of a 2d pair are joined by five metal3 risers, one for each drain track, the source track and the two gate straps. The source riser stands in the middle of the row. The drains of the two rows are mirror images of each other about that middle, so the drain risers are placed at mirrored x, starting a quarter of the row out, and moved outward until each via2 pad keeps 0.14 um of metal2 spacing from the via1 pads, tracks and gate stubs of other nets in both rows and 0.65 um of centre spacing from the source riser. At the 0.5 um finger pitch of an L 0.15 um nfet of W 1 um, no x near the middle of a 4-finger row clears the via1 pads on the source track. There both drain pads are shifted 0.05 um off their tracks, away from the source track. The gate risers are placed outside the track risers.

Every row has a dummy finger at both ends, with its gate, outer side and body on the rail, or more than one where `dummies` asks for them. The s port's access pad stands on the middle source column of the row, or on the middle riser of a two-row pair, so that a tail joined at the pin reaches both halves of the row alike. Tap rows lie above and below every row of fingers, substrate taps on vss for an nfet pair and n-well taps on vdd for a pfet pair. A pair is tagged sensitive through the parameter `sensitive`, which is on by default because pairs serve as clock and converter input pairs.

The `latch_pair` tiler draws the cross-coupled nfet pair of a CML latch on the rows of the pair tiler, in the abab, abba or 2d pattern. Each drain track is joined to the gate strap on its own side, q at the bottom to the gates of B and qb at the top to the gates of A, by one via at the same x in the middle of every row. Both outputs therefore carry the same crossing. The two rows of a 2d latch pair are joined by the risers of the two-row pair. A latch pair is tagged sensitive by default.

The divider's latch, clock and converter pairs must use the 2d pattern. In a one-row abba row device A holds both row ends, so its outer fingers lie nearer the diffusion ends than any finger of B, and the kit's stress (LOD) parameters then give an offset that is the same on every die. A layout review computed it at +1.90 mV for latch_pair_4 and +1.09 mV for latch_pair_8. The extracted netlists carry no diffusion-end distances, so no bench can see this. In the 2d pattern A and B hold the same set of distances to the diffusion ends over both rows, and the same centroid. In the abab pattern the sets differ by 20 nm, because the end column closes a row 20 nm further from its last gate than the left dummy lies from its first, and the centroids differ by one unit. A second dummy at each row end (`dummies 2`) moves every finger further from the ends, which halved the stress part in the review.

The wiring of the source track adds an offset of its own once wire resistance is extracted. It was measured on 2026-12-20 from an rc extraction (`signoff extract` of a copy of the configuration with `parasitics = "rc"`) in a DC balance at tt, 27 C, with 125 uA a side, q and qb held at 0.9 V and the tail at the s pin. With the s port at the middle source column, latch_pair_l0p15_w1_2d_f4 read +0.018 mV and latch_pair_2 +0.031 mV, where latch_pair_2 read -0.79 mV with the port at the row's left end. latch_pair_4 still read -0.63 mV (-1.77 mV before), because in its abba row the end source columns each serve one finger of A.

The centroid check (checks/centroid.tcl, run on every pair, latch pair and mirror by tests/centroid.test) requires the centroids of A and B to coincide within 1 nm in the abba and 2d patterns and the finger counts to keep the ratio. For every abab or 2d cell of ratio 1:1 it also measures each finger's distances to the two ends of its row's diffusion, the kit's stress parameters sa and sb, from the layout geometry, so any number of dummies is included. Over all rows, the fingers of A and of B must hold the same set of {shorter, longer} distance pairs within 25 nm, because the stress model treats sa and sb alike. The 25 nm passes the 20 nm of an abab row and nothing more. A failure prints both sets. Abba cells and mirrors of other ratios are not held to this rule, because in abba device A holds both row ends by design.

The `mirror` tiler draws a ratioed mirror from two-finger units on the same rows. The ratio is given in units, input first, and the units are placed as a palindrome wherever the counts allow one, so that the centroids coincide (B B A B B for 1:4, B A B A B for 2:3). When both counts are odd no palindrome exists, and the units are interleaved with one unit of offset. Both gate straps are joined through metal3 at the left end, the input drain is tied to the gate, and the sources are tied to the rail at both dummies. A mirror is not tagged sensitive, because it carries a bias.

The `resistor_pair` tiler draws two matched resistors of series segments, interleaved A B A B with a dummy segment at each end on vss. The second resistor is drawn as the image of the first turned by 180 degrees about the cell centre. The links of the first resistor run in metal2, close to the bodies at the top and further out at the bottom, so their images run further out at the top and close at the bottom, and no link crosses another. Both resistors thus see the same wiring. Tap rows above and below, centred on the segments, tie the substrate to vss, and a metal1 strap at each end of the cell joins the two tap rows, so that the top row does not reach vss only through the substrate. A resistor pair is not tagged sensitive.

With an even segment count both pins of a resistor sit in bottom contact heads. Magic's rc extraction adds 21.76 ohm at a bottom head against 1.54 ohm at a top one, so a layout review read resistor_pair_2 as 0.67 % mismatched under rc extraction, although its geometry is symmetric. The one-segment load of the divider's circuit plan reads alike on both sides.

The `ptap_ring` tiler draws a closed p-tap ring on vss. You give it a cell to guard with `around NAME`, which must already be tiled into build/mag with its netlist in build/spice. The cell is placed in the middle of the ring, and the inner size is the cell's bounding box with 0.15 um of clearance on every side (the metal1 spacing, because the rails of a tiled cell reach its box), rounded up to the 0.5 um tap pitch. A larger width or height can be given, and a smaller one is refused. Every port of the guarded cell is labelled again in the ring's top cell, so the ring's ports are the cell's ports with vss added where the cell has none. Where the cell's own vss rail runs along its bottom tap row, a metal1 strap joins it to the ring, so the cell does not reach the ring only through the substrate. The netlist of a guarded ring holds the guarded cell's subcircuit and one instance of it. A ring without contents is still allowed for use in a block, and then you must give its inner width and height.

The `dnwell_ring` tiler isolates a cell's nfets from the substrate. A deep n-well lies under the whole guarded area. A closed n-well band 1.5 um wide runs over its edge, with the deep n-well starting 0.45 um inside the band's outer edge, so the band encloses the deep n-well's edge by 0.45 um outside and 1.05 um inside (0.4 and 1.03 um are needed). n-taps on vdd run along all four sides of the band, with diffusion and metal1 joined at the corners. Just inside the band a closed p-tap ring ties the isolated p-well to its own port, body (vss by default). The p-ring's diffusion stands 0.18 um inside its outer edge, over the 0.13 um that p+ tap needs from n-well. The guarded cell is placed and labelled as in the p-tap ring, and its taps then lie on the isolated p-well, so body must be one of its ports. A cell with no such port (a pfet pair, whose rail is vdd) is refused. Where the guarded cell draws n-well (a chain), its clearance grows to 0.7 um, so that its n-well keeps the 1.27 um n-well spacing from the band across the p-tap ring. Its n-well then joins the deep n-well, and its pfets share the ring's vdd. Each vdd port of the guarded cell on metal1 is joined to the nearer n-tap row by a metal2 strap over the p-tap ring, with a via at each end, so that the ring's n-taps do not reach vdd only through the wells. The ring adds 4.2 um to each dimension of the p-ring's inner area. Another n-well must stay 4.5 um from the deep n-well, that is 4.05 um from the ring's outer edge, and another deep n-well 6.3 um from it. These spacings lie outside the cell, so you keep them when you place it. Magic extracts the isolated p-well as a node of its own, and the substrate outside the ring is left untapped by the cell.

Neither ring is ever tagged sensitive, and a guarded cell keeps its own tag, because the ring only places it and does not change it.

The `cap_pair` tiler draws the two coupling capacitors of the clock inputs, a for clk_p and b for clk_n. Each capacitor is one row of capacitor fingers in an n-well of its own, because the well is one plate and the two cannot share it. A row holds a dummy finger at each end, or more where `dummies` asks for them, and the fingers and end column between them. Because the fingers carry their tap stripes, every capacitor has n-taps along both long sides. The second capacitor is the mirror image of the first about the cell's middle, with the wells 1.3 um apart (1.27 um is needed). The gate exits of each capacitor's fingers meet a metal2 bus along the top of the cell, and the lower tap stripe carries the well plate along the bottom. The dummies have gate, source, drain and body on the well plate. The cell is tagged sensitive by default, because a mismatch between the two capacitors becomes a clock offset. The tiler refuses an nfet, whose well would not be a plate, and a length or width for which no capacitor leaf is drawn.

The `chain` tiler draws a tapered chain of inverters from nfet_01v8_lvt fingers at L 0.15 um and pfet_01v8_lvt fingers at L 0.35 um, one stage after another along x. You give the Wn and Wp of each stage in um. Each width is drawn as whole fingers of the widest leaf width that divides it exactly (0.5, 1 or 2 um), and a width that no leaf divides is refused. Each stage has one nfet row and one pfet row, without dummies. The nfet row hangs below a gate line and the pfet row stands upside down above it, 0.1 um higher, so that both gate straps face the line and are joined by a metal1 band. The 0.1 um gap keeps the nitride cuts around the gate contacts of the two rows apart. The straps on the rail side carry no gate, and they are tied to the rails in metal1 together with the source columns. The drains are collected on a metal2 track in each row. A metal2 line beside the stage joins the two tracks and is taken to a via on the next stage's gate band. The vss tap row runs along the bottom and the vdd n-tap row along the top of the whole chain, and the n-well covers the pfet rows and the vdd taps. Two chains whose tallest nfet and pfet fingers are alike have their rails at the same heights and abut side by side. A row of chain_2, chain_4 and chain_2 abutted passed drc in a signoff run while the tiler was written, and that row is not part of the sign-off. A chain is not tagged sensitive.

Each tiler is built at three parameter sets, which are kept in primitives/. A parameter set is one call, for example:

```
pair::build pair_nfet_abba device nfet pattern abba fingers 4 width 1 length 0.15
mirror::build mirror_1to4 ratio 1:4 width 2 length 0.5
ptap_ring::build ptap_ring_small around pair_nfet_abba
dnwell_ring::build dnwell_ring_wide around mirror_1to4 height 8
chain::build chain_2 stages {{1 3} {4 12}}
```

| Tiler | Parameter | Default | Meaning |
|---|---|---|---|
| pair | device | nfet | nfet (nfet_01v8_lvt) or pfet (pfet_01v8_lvt) |
| pair | pattern | abba | abab, abba or 2d |
| pair | fingers | 4 | Fingers of each device |
| pair | width, length | 1, 0.15 | W and L of one finger in um; a leaf cell of that size must exist |
| pair | dummies | 1 | Dummy fingers at each row end |
| pair | sensitive | 1 | Tag for the tap ring check |
| latch_pair | pattern | 2d | abab, abba or 2d |
| latch_pair | fingers, width, length, dummies | 4, 1, 0.15, 1 | As for pair; the devices are nfet_01v8_lvt |
| latch_pair | sensitive | 1 | Tag for the tap ring check |
| mirror | device | nfet | nfet or pfet |
| mirror | ratio | 1:4 | Two-finger units of the input and the output device |
| mirror | width, length | 2, 0.5 | W and L of one finger in um; a leaf cell of that size must exist |
| mirror | sensitive | 0 | Tag for the tap ring check |
| resistor_pair | resistor | 0p69 | Segment kind, 0p69 (res_high_po_0p69, l=5.2) or 0p35 (res_high_po_0p35, l=10.4) |
| resistor_pair | segments | 2 | Segments of each resistor, in series |
| resistor_pair | sensitive | 0 | Tag for the tap ring check |
| all | kit | sky130A | The only kit the leaf cells are drawn for |
| all | (frame) | at most 40000 um2 | Bound on the cell's frame, estimated from the parameters before anything is drawn |
| all | folder | build | Where mag/ and spice/ are written |
| ptap_ring, dnwell_ring | around | none | The tiled cell to guard |
| ptap_ring, dnwell_ring | width, height | none | Inner size of the p-tap ring in um, rounded up to the tap pitch; by default the guarded cell with its clearance; required without a guarded cell |
| dnwell_ring | body | vss | Port of the isolated p-well |
| chain | stages | {{0.5 2.5} {1.5 4.5} {6 17} {14 48}} | Wn and Wp of each stage in um, input stage first |
| chain | sensitive | 0 | Tag for the tap ring check |
| cap_pair | device | pfet | pfet_01v8_lvt; an nfet is refused |
| cap_pair | fingers | 20 | Fingers of each capacitor |
| cap_pair | width, length | 6, 2 | W and L of one finger in um; a capacitor leaf of that size must exist |
| cap_pair | dummies | 1 | Dummy fingers at each row end |
| cap_pair | sensitive | 1 | Tag for the tap ring check |

Every tiler refuses a set whose frame would be over 40000 um2, twice the divider's area limit, so that a ring around the whole divider still fits whatever its aspect ratio. The frame is estimated from the parameters alone: the rows and tap rows of a pair, latch pair or mirror, the segments and tap rows of a resistor pair, the stages and rails of a chain, and the outer edge of a ring. A ring checks it once the inner size is known, after it has read the guarded cell and before it draws. In primitives/ and the sweep the drawn box is at most 0.4 um wider than this estimate and exactly as tall (tests/params.test), the 0.4 um being the n-well that a pfet cell draws 0.2 um beyond its rows at both ends. Every shape lies inside the drawn box, and the box's lower left corner is the origin, because a tiler moves everything it drew right or up by whatever reaches past the origin. At the bound an abab nfet pair of W 1 um and L 0.15 um holds 11762 fingers a device, a 1:N mirror of the default size 5679 output units, a resistor pair 1460 segments a side, a capacitor pair 1045 fingers a side, and a p-tap ring 199 x 198.5 um inside.

Every port is labelled on a metal3 access pad, described under Access points below. A ring labels the guarded cell's ports on the same pads.

| Tiler | Ports |
|---|---|
| pair | da, db, ga, gb, s and the rail (vss for nfet, vdd for pfet) |
| latch_pair | q (drain of A, gate of B), qb, s, vss |
| mirror | in (drain and gate of the input device), out, and the rail |
| resistor_pair | a1 and a2 at the ends of resistor A, b1 and b2 at those of B, vss |
| ptap_ring | The guarded cell's ports, and vss |
| dnwell_ring | The guarded cell's ports, body and vdd |
| chain | in (left end), out (right end), vdd, vss |
| cap_pair | ga and gb, the gate plates, on the metal2 bus at the top; wa and wb, the well plates, on the lower tap stripe |

The three chains in primitives/ have two, three and four stages. chain_4 is the gate driver of the divider. The circuit plan gives it 0.5/2.5, 1.6/4.5, 6/17 and 14/48 um (Wn/Wp). The second nfet is drawn at 1.5 um, the nearest width made of whole fingers, and the last two stages are drawn at 8/24 and 16/64 um for the margin described under Testbenches.

## Access points

Every port of a tiled cell is labelled on a metal3 access pad, a via stack up to metal3 at a point that the tiler records in the cell's `access` property with the frame edge, top or bottom, that its route leaves by. The column of metal3 above or below each pad, as wide as the pad (0.33 um) and reaching the frame edge, holds no other metal3, and the columns of two ports keep the 0.3 um metal3 spacing wherever their heights overlap. The block tiler therefore reaches a port by continuing its column in metal3 across the frame edge, and it needs to know nothing else of the cell. Every other metal3 of a cell is listed below as a channel, and horizontal metal3 (a supply strap, for example) must pass outside the frame, because the columns of the lower and upper ports together span the cell's height.

| Tiler | Access points | Metal3 channels besides the pads |
|---|---|---|
| pair, one row | da on the da track left of the middle, db on the db track at the mirrored x, each moved up to 0.1 um off its track away from the source track where the via1 pads leave no room; s on the source column nearest the middle that takes a via2 pad, which is the middle column in every built set; ga on a metal2 stub from the upper gate strap beyond the row's left end; gb on a stub from the lower strap beyond the right end; the rail on the lowest tap row | none |
| pair, 2d | da at the foot of the da riser in the lower row, db and s at the heads of their risers in the upper row, ga at the head of the left gate riser, gb at the foot of the right one, the rail on the lowest tap row | the five risers, vertical between the rows at the x of their pads |
| latch_pair | q as da, qb as db, s and vss as for the pair of the same pattern | the five risers of a 2d latch pair |
| mirror | in at the head of the gate riser at the left end, out on the db track right of the middle, the rail on the lowest tap row near the right end | the gate riser, vertical between the two gate straps at the left end |
| resistor_pair | a1 on the lower head of A's first segment, a2 on the free head of A's last segment, b1 and b2 on the images of those heads, vss on the lowest tap row between its first two taps | none; every link runs in metal2 |
| chain | in on the first stage's input at the height of its gate band, out on the last output line at the same height, vdd on the upper n-tap row, vss on the lower tap row | none |
| cap_pair | ga and gb on the gate exit of the middle finger of each capacitor, 0.4 um below the top edge; wa and wb on that finger's well link, 0.6 um above the bottom edge | none |
| ptap_ring, dnwell_ring | the guarded cell's access points, moved with it; a p-tap ring's own vss on its lower left corner; a deep n-well ring's own body on the lower left corner of its p-tap ring and its vdd on the lower left corner of its n-tap band | the guarded cell's channels |

| Edge | Ports that leave by it |
|---|---|
| bottom | da (q), gb, the rail, a resistor pin in a lower head, out of a chain, vss of a chain, wa and wb |
| top | db (qb), s, ga, in of a mirror and of a chain, out of a mirror, vdd of a chain, a resistor pin in an upper head, ga and gb of a capacitor pair |

A rail's pad stands on a joint between two tap cells and never over a tap contact, because a via stack over a contact hides the contact's label from the supply path check of the tap ring check, which then reads the tap as on no pin.

tilers/access.tcl builds an access cell around a tiled cell: it places the cell at the origin and draws each port's column from its pad to the edge in metal3, 0.3 um wide, and labels the port there. It refuses a cell that has no access point for a port, two for one port, or one for a net that is no port, a point whose pad leaves the frame, and two columns closer than the metal3 spacing. access/cells.tcl builds one access cell for each primitive in primitives/, named access_ and the primitive's name, and signoff/primitives.toml lists them, so drc and lvs judge every route to the edge. The schematic of an access cell is one instance of the primitive. tests/access.test reads every primitive and sweep set and requires one access point for each port, inside a frame that starts at the origin, with a column that keeps 0.3 um from every other column and from all metal3 of the cell that is not joined to its own pad. It also tests the refusals, with two columns 0.62 um apart in both orders, columns that leave by opposite edges from pads 0.3 um apart and closer, and a column 0.29 um from a riser of another net.

## Parameter sweep

sweep/sets.tcl tiles every tiler over its discrete parameters, and signoff/primitives.toml lists each set beside the primitives, so every set is judged in drc, lvs and pex on every run. It holds 155 sets.

| Tiler | Sets | Parameters |
|---|---|---|
| pair | 54 | nfet at L 0.15 and 0.5 um and pfet at L 0.35 um, W 1 and 2 um, each pattern, at the two smallest valid finger counts and at 16 |
| latch_pair | 36 | L 0.15 and 0.5 um, W 1 and 2 um, abab, abba and 2d, at the two smallest valid finger counts and at 16 |
| pair, latch_pair | 6 | Each pattern of both tilers with two dummies at each row end |
| mirror | 30 | Each device, length and width at ratios 1:1, 1:2, 2:1 and 2:2 (one of each unit order) and at 4:16 |
| resistor_pair | 6 | 1, 2 and 16 segments of each segment kind |
| cap_pair | 4 | 1, 2 and 16 fingers a side, and 2 fingers with two dummies at each row end |
| ptap_ring | 5 | Around the smallest nfet pair at its fitted size and 20 um wide, around the smallest pfet pair 20 um tall, around a two-row pair of 16 fingers, and around a capacitor pair of 2 fingers |
| dnwell_ring | 5 | Around the smallest nfet pair at its fitted size, around the smallest latch pair 20 um wide, around the smallest nfet mirror 20 um tall, around a latch pair of 16 fingers, and around a two-stage chain, whose pfets bring their own n-well |
| chain | 9 | On each side, each leaf width at its two smallest finger counts and at 16 or more, and chains of one, two and six stages |

tests/sweep.test requires every set to be listed in the sign-off and built, and it derives the combinations that the sweep must cover from the leaf cells and the tilers' own parameter checks, so a new leaf size leaves a gap until its sets are added. A leaf width that a tiler refuses at every count needs no set, as the 0.5 um fingers, which have no dummies, are refused by the pair, latch pair and mirror tilers. For each ring tiler it requires a ring fitted around a cell of the sweep, one wider and one taller than its cell, one around a cell of 16 fingers or 16 output units or more, and one around a cell with n-well. Because the chain splits a width into the widest leaf that divides it, a 0.5 or 1 um leaf is only ever used an odd number of times, so its two smallest counts are 1 and 3. The centroid and netlist tests run on every set as well. Of the sweep, only the two-row pairs and latch pairs are measured by the balance bench, because their risers are placed by a search. The other sets are judged for drc, lvs and pex alone. In a run of `signoff sim signoff/primitives.toml balance --corner tt` on 2026-12-20, the worst two-row pair of the sweep was pair_pfet_l0p35_w2_2d_f4 at 0.17 %, which has the same parameters as pair_pfet_2d. In a later run with the two-row latch pairs added, the worst of those was latch_pair_l0p15_w1_2d_f4_d2 at 0.56 % (latch_pair_l0p15_w1_2d_f4 0.51 %), and the worst cell of the bench was latch_pair_4 at 0.79 %, against the 2 % of pair_balance. After every port was given its access pad, the same command read latch_pair_4 at 0.81 % as the worst, and the capacitor pairs at 0.00 %, because the second capacitor is the mirror image of the first.

In a run of `taskset -c 0,1 signoff run signoff/primitives.toml` on 2026-12-20, all 150 tiled cells and the decap unit passed drc, lvs and pex, and the run ended with SIGNOFF PASS. It took 301 s on two cores, and drc, lvs and pex were done after 178 s. With the tap ring check and its fault added, `.ci/run` on a clean clone took 9 min 6 s on two cores (taskset -c 0,1) on 2026-12-20. Its sign-off ended with SIGNOFF PASS, was done with drc after 205 s and ran the two faults in 63 s. With the capacitor pairs, the 0p35 resistor pairs and the access cells added, `.ci/run` on a clean clone took 12 min 30 s on two cores on 2026-12-20, with 706 test cases passed. Its sign-off over 204 cells ended with SIGNOFF PASS, was done with drc after 275 s and ran the two faults in 56 s. The ring sets of primitives/ measured as follows.

| Ring | Guards | Area (um2) |
|---|---|---|
| ptap_ring_small | pair_nfet_abba | 40.04 |
| ptap_ring_wide | pair_pfet_2d, 12 um wide inside | 128.04 |
| ptap_ring_large | latch_pair_8 | 72.54 |
| dnwell_ring_small | pair_nfet_abba | 87.74 |
| dnwell_ring_wide | mirror_1to4, 8 um tall inside | 179.34 |
| dnwell_ring_large | latch_pair_8 | 135.24 |

## Testbenches

The testbenches in benches/ are plain ngspice decks. They instantiate the tiled cells by name, and signoff supplies the extracted netlists, models and corners.

| Bench | Cells | Prints |
|---|---|---|
| balance.sp | Every pair, latch pair, resistor pair and capacitor pair of primitives/, and the 32 two-row pairs and latch pairs of the sweep | c_a_ff and c_b_ff, the capacitance of each matched net to everything else, and mismatch_pct = abs(c_a - c_b) / mean x 100, once a pair and twice a capacitor pair (gate plates and well plates) |
| mirror.sp | Every mirror | error_1to1_pct and its likes, the output over input current against the nominal ratio at equal VDS, and ratio_error_pct, the one furthest from zero |
| chain.sp | chain_4, twice | rise_ps and fall_ps, the 20 to 80 % rise and 80 to 20 % fall at the output into cload, and rise_wired_ps and fall_wired_ps into cload and 30 fF of output wiring |
| cap_cv.sp | cap_pair_20, once for each step | cap_STEP_ff and finger_STEP_ff, capacitor a and one finger from -0.4 to +0.4 V across (gate plate less well plate), cap_least_ff, cap_greatest_ff, spread_pct over the sweep in percent of the 0 V value, and well_ff, the well plate's capacitance to everything but its gate plate |

The balance bench measures at 10 MHz with every device in saturation. A resistor is driven at one end with its other end open, so the whole resistor counts. A capacitor pair's gate plates are held at vdd - 0.34 V and its well plates at vdd - 0.30 V, the bias of the clock gates and the input common mode. The mirror bench feeds each input 5 uA for each um of input width. Because the mismatch statistic takes one value a sample, ratio_error_pct is the error of the mirror furthest off in that sample, and the error of each mirror is printed beside it.

The chain bench drives both chains from one pulse at 672 MHz with 50 ps edges and runs three periods. It measures the second rising and second falling edge, counted from the start. The chain's delay moves by up to half a period over the corners, so a measurement that starts at a fixed time can begin inside an edge. The bench also writes the three waveforms to chain.data in its run folder.

In a run of `signoff sim signoff/primitives.toml chain` on 2026-12-20 (extracted, 20 points: five corners at -40 and 85 C and 1.14 and 1.26 V, cload 150 fF), the results were as follows.

| Figure | Worst | Where | Limit |
|---|---|---|---|
| rise_ps | 105.0 ps | ss, 85 C, 1.14 V | 150 ps (chain_rise) |
| fall_ps | 96.6 ps | fs, 85 C, 1.14 V | 150 ps (chain_fall) |
| rise_wired_ps | 114.1 ps | ss, 85 C, 1.14 V | none; 120 ps keeps 30 ps of margin |
| fall_wired_ps | 105.3 ps | fs, 85 C, 1.14 V | none; 120 ps keeps 30 ps of margin |

The plan's widths, tiled and run the same way, gave a worst rise of 114.2 ps, and 125.2 ps with the wiring at ss, 85 C, 1.14 V (122.0 ps at sf, -40 C, 1.14 V). That left 5 ps too little margin, so the third stage of chain_4 is drawn at 8/24 um and the fourth at 16/64 um. The worst point moved from sf at -40 C in the circuit plan's study to ss and fs at 85 C in these runs.

The C-V bench holds the well plate at vdd - 0.3 V and steps the gate plate, and reads the capacitance at 10 MHz from the current that returns through the well plate. For well_ff it drives both plates of capacitor a with the same AC, so the MOS capacitor carries none. No row of the specification judges its figures, so the sign-off lists the bench and does not run it. `signoff sim` runs it at every corner, and the report beside the tiler, tilers/cap_pair.md, is generated by benches/cap_report.tcl from the extracted netlist at tt, ss and ff. To regenerate the report, run `make`, then `signoff extract signoff/primitives.toml cap_pair_20`, then `tclsh benches/cap_report.tcl 2` (the argument is the number of ngspice runs at once, each on one thread in its own folder under build/cap_cv/). The script leaves the report as it was if the netlist is missing, ngspice fails or a figure is missing or not a number.

In the report's run on 2026-12-20 a finger read 28.45 fF at 0 V at tt, of which 2.46 fF is wiring between the plates in the extracted netlist. The device alone reads 25.99 fF, against 25.2 fF by hand from its 12 um2 of gate and the 2.1 fF/um2 of depletion capacitance found in the circuit plan's study, and tests/cap_cv.test holds the schematic's reading within 20 % of that estimate. Over -0.4 to +0.4 V the capacitance of one capacitor spans 31.0 % of its 0 V value at tt, 39.0 % at ss and 45.4 % at ff, and at 0 V the three corners differ by 6.7 %. The n-well reads 37.7 fF to the substrate at every corner, because the extracted netlist holds it as a fixed capacitor. In a run of `signoff sim signoff/primitives.toml cap_cv` on the same day, sf and fs spread by 44.6 % and 82.6 % over the sweep, fs rising to 994 fF at -0.4 V, where its channel inverts.

You can run one bench while you design:

```
signoff sim signoff/primitives.toml balance --corner tt
signoff sim signoff/primitives.toml mirror --corner tt --samples 0
signoff sim signoff/primitives.toml chain --corner tt
signoff sim signoff/primitives.toml cap_cv --corner tt
```

tests/chain.test runs the chain bench on a stand-in chain of two switches and resistors, whose edges are R C ln 4 by hand, with a rise just past the 150 ps limit and with rise and fall unequal in both orders. It then runs the bench on the schematic of chain_4 at tt and measures the same edges again from chain.data by linear interpolation, which must agree with the printed figures within 1 ps. A 10 to 90 % window differs by over 1 ps on the stand-in, and the rise and fall of the real chain differ by over 2 ps, so a wrong window or a swapped edge would show.

tests/bench.test runs the balance and mirror decks on stand-in cells of known ideal value, and tests/extracted.test compares their readings at tt with hand values: the drain capacitance of pair_nfet_abba from its diffusion area, perimeters and overlap with the kit's junction coefficients plus the wiring that Magic extracts, and the ratio of each mirror without mismatch with its width ratio. Because the sign-off's LVS does not compare resistor bodies, the same test also extracts each resistor pair of primitives/ and the 0p35 pairs of the sweep, and holds the model and length of every segment to the schematic's (l=5.2 or l=10.4).

## Tap ring check

checks/tap_ring.tcl checks that every instance of a cell tagged sensitive sits inside a closed p-tap ring, and that the supplies reach their pins in metal. It runs in Magic on layouts in build/mag, or in the folder that ARUTILE_MAG names:

```
tclsh tilers/magic.tcl checks/tap_ring.tcl ARUTILE_OUT=build/tap_ring ARUTILE_CELLS="ptap_ring_small dnwell_ring_large"
```

The check reads each layout and the cells below it from their .mag files and finds every instance, at any depth, whose cell has the property `sensitive 1`. A ring is p-tap diffusion under metal1 (psubdiff or its contacts, under metal1, mcon or via1), and it must run unbroken all round the instance's bounding box. Pieces that only touch at a corner do not close a ring, because they are not joined. The instance's own tap rows never count as its ring, and no ring piece may lie inside its box. One ring may hold several sensitive instances, and of nested rings the inner one is listed. Every point of the ring's diffusion must lie within 0.75 um of one of the ring's own contact stacks (a tap contact with an mcon over it). Every ring of the tilers reaches 0.586 um, at its corners. By hand, a ring of these taps that lacks the contacts of three taps in a row would reach 0.916 um, half the 1.83 um between the contacts on either side. The distance is found to 1 nm by sampling each part of the ring and halving every part that could still hold a farther point. A layout whose top cell is tagged sensitive fails, because no ring inside it can enclose it.

Extraction cannot show an open ring, because Magic joins every p-tap through the substrate node. For the same reason a ring or a rail whose metal path to its pin is missing still extracts to the right netlist and passes LVS. The check therefore flattens two copies of the layout, labels the metal1 over every tap contact stack, p-taps and n-taps alike, and extracts one copy as drawn and one with every tap contact erased. Each tap must be on a pin in the first copy and on the same pin in the second. Every gate, source and drain that is on one of those supply pins in the first copy must be on it in the second. A supply that reaches its pin only through the substrate or a well fails, with the pin, the number of taps, the cell that drew them and the place of the first.

Each failure is printed with the instance's name and the place of the gap, and the run ends with an error when any layout fails. Arrayed uses and lines of a .mag or .ext file that the check does not read are refused, not skipped.

The check runs on every ring of primitives/ and of the sweep in tests/tap_ring.test, and on the rings of primitives/ under `make tapring`. The test also runs the supply path alone (ARUTILE_PARTS=supply) on every primitive and every set of the sweep, and on a copy of resistor_pair_2 without the straps that join its tap rows, whose top row then reaches vss only through the substrate and fails. In a run of `make tapring` on 2026-12-20, which took 9.5 s, every ring of primitives/ passed as follows.

| Ring | Sensitive instance | Farthest from a contact | Tap contacts | Supply terminals | Time |
|---|---|---|---|---|---|
| ptap_ring_small | guarded (pair_nfet_abba) | 0.586 um | 66 | 4 on vss | 0.9 s |
| ptap_ring_wide | guarded (pair_pfet_2d) | 0.586 um | 109 | 8 on vdd and vss | 1.7 s |
| ptap_ring_large | guarded (latch_pair_8) | 0.586 um | 102 | 4 on vss | 1.5 s |
| dnwell_ring_small | guarded (pair_nfet_abba) | 0.586 um | 124 | 4 on vdd and vss | 1.3 s |
| dnwell_ring_wide | none, since mirror_1to4 is not tagged | not judged | 204 | 16 on vdd and vss | 1.2 s |
| dnwell_ring_large | guarded (latch_pair_8) | 0.586 um | 180 | 4 on vdd and vss | 1.6 s |

The supply terminals are the gates and diffusions of the dummies, which sit on the rail. The sign-off's ring_segment_deleted fault leaves out one tap of every p-tap ring and requires `make tapring` to report the gap in ptap_ring_small. The test also tiles two rings around pair_nfet_abba with a metal2 vss pin, one joined to the pin by a via stack and one without it (tests/cases/tap_ring_via.tcl). Both extract to the same netlist, and only the first passes.

## Capacitor well check

Magic makes each n-well one node, so no netlist shows the well's series resistance between the charge under a coupling capacitor's gates and its n-taps. The review of the revised circuit plan put it at about 2 kOhm for a well tapped at one short end only, which would pass only about 55 % of the clock at 1.6 GHz. The capacitor well check (checks/cap_well.tcl) reads a cap_pair layout and its leaf cells instead. For each capacitor's n-well it finds the point under a finger's gate that lies farthest from n-tap diffusion, to within 1 nm. The gates of dummies are left out, because they are shorted on the well plate and hold no signal charge. The check then computes the well's series resistance from 950 ohm per square. Under each finger the current flows along y, in a strip as wide as the gate length, to the nearest tap edge below and above that spans the whole gate. The charge is spread evenly over the gate, so the strip counts as Rs / L times the integral of the squared share of the current along it, and the fingers of a capacitor are in parallel. A finger with no tap on either side, and a layout that cannot be read, fail the check.

You can run it on built layouts with `tclsh checks/cap_well.tcl build/mag/cap_pair_20.mag`. tests/cap_well.test runs it on the three capacitor pairs of primitives/ and holds cap_pair_20 to a hand calculation. The gaps are 0.33 um below and 0.83 um above the 6 um gate, so 53.5 % of the current flows down, one finger gives 950 / 2 x 0.781 = 371.1 ohm and twenty in parallel 18.56 ohm. The farthest point lies 3.58 um from both stripes. The test also derives leaves without their upper tap diffusion, whose one-sided fingers read 950 / 2 x (0.33 + 6 / 3) = 1106.75 ohm each, and uses them in two pairs whose capacitors differ in both orders.

| Set | Fingers a capacitor | Worst distance (um) | Well resistance (ohm) |
|---|---|---|---|
| cap_pair_8 | 8 | 3.580 | 46.39 |
| cap_pair_20 | 20 | 3.580 | 18.56 |
| cap_pair_32 | 32 | 3.580 | 11.60 |

## Specification and sign-off

The specification is signoff/primitives.limits.toml for the primitive library and signoff/iq_divider.limits.toml for the divider. Both are copied unchanged from the project's locked specification and must not be edited. signoff/primitives.toml includes the first and lists the cells that are built.

Every ring in primitives/ and in the sweep guards a tiled pair, latch pair or mirror, so LVS compares real devices inside a real ring. The sign-off's LVS fails every analog cell whose schematic holds no device, so a ring without contents is not listed in the sign-off. tests/ring.test tiles such rings instead (both kinds at the smallest size, with unequal sides, and a deep n-well ring with its p-well on a port named vsub), extracts them with Magic and requires exactly the ring's ports and no device. It also extracts every listed ring. In each deep n-well ring, every nfet must have its body on the p-well port and every pfet on vdd, and Magic's substrate node must be another node, so the p-well is shown to be isolated. In each p-tap ring the substrate node must be vss.

A row of the specification that is not met yet, and a part of the library that is not built yet, is listed in signoff/pending with a short reason. signoff still runs and prints such a row. Once a row is met it must be removed from the list, and from then on a miss fails the run.

## Continuous integration

CI runs `.ci/run` on every landing. The script installs tcllib with apt-get and checks that magic, netgen, ngspice, klayout and signoff are on PATH, stopping with a clear message when one is missing. It then runs `make test` with HOME set to a new empty folder, so that no setting of yours can affect the result. CI fails whenever `make test` fails, and its log ends with signoff/pending and tests/misses.
