# Layout primitives

Every primitive is a Python function that draws rectangles on Magic's layer
types, from the numbers in `sickle_probe/rules.py`. `sickle_probe/magic.py`
turns a drawing into Magic Tcl (`box` and `paint`, grouped by row, gate,
column and ring), and Magic, run in batch with the kit's magicrc, writes the
.mag and .gds under build/. Implants are not painted by hand: Magic derives
nsdm and psdm from its diffusion types when it writes GDS, so the generators
keep the implant rules only where they set a spacing (a poly contact near p
diffusion keeps licon.9 plus psdm.5a).

```
python3 -m sickle_probe cells                 # the library
python3 -m sickle_probe layout [CELL ...]     # Tcl, .mag and .gds under build/
```

## Finger row

`mos.finger_row` draws one row of fingers of nfet_01v8, nfet_01v8_lvt,
pfet_01v8 or pfet_01v8_lvt. Source and drain columns alternate from the left,
starting with a source, and every column carries licon, li1, mcon and a
metal-1 strip over the whole finger width. The gates run down into a poly bar
below the diffusion, which is contacted along its length and strapped in li1
to a metal-1 gate pad past the left end. The low-threshold flavours are drawn
as Magic's lvt gate types. Widths under 0.42 um, lengths under the device's
smallest model bin (0.15 um, or 0.35 um for pfet_01v8_lvt) and sizes off the
5 nm grid are refused.

The column pitch is L + 0.28 um: a 0.17 um contact with 0.055 um to each
gate.

## Matched devices

`matched.matched_array` draws a matched array of one device kind from a
pattern of capital letters, one letter per unit. The pattern is one row
(ABBA) or several rows for a cross-coupled layout (ABBA over BAAB). A unit is
two gate fingers on either side of its own drain column. Neighbouring units
share their source columns, so each row is one diffusion on the common
source. Every row ends in a dummy unit at each side, with its gates on the
bulk and its drain on the source, so it is off and LVS drops it as shorted.

Each unit's two gates meet in a contacted poly bar under the diffusion. Every
net has its own metal-2 track in each row, the drain and source tracks above
and the gate tracks below. A net that lands on more than one track (a net in
several rows, or the mirror's input) is joined by a metal-3 strap past the
right end. Tap strips run under, between and over the rows and close into a
ring, and for PMOS one n-well covers the ring, so a lone cell is tied inside.

A pattern whose devices' centroids differ in x or y is refused, compared
exactly from unit positions, as are a letter with no size, an empty or
garbled pattern, devices whose totals give different finger widths, and sizes
off grid or under the kit minimum. `diff_pair` (ports DA, DB, GA, GB, S,
BULK) and `mirror` (IN, OUT or OUT1 and on, S, BULK; A is the diode and the
ratio is the ratio of unit counts) are thin layers over the array.

## Resistor divider

`divider.divider` draws a divider of res_xhigh_po_0p35 bars, each a uhrpoly
body between two xpc contact heads. The upper half runs from TOP to TAP and
the lower half from TAP to BOT, and each half is a number of parallel strings
of a number of series units. The bars stand in rows at a 0.70 um pitch and
are placed by a pattern of U (upper), L (lower) and D (dummy) units, with a
dummy at both ends of every row. Strings take their half's units from the
left of each row, so every row holds whole strings. The centroids of the two
halves are computed from the placed bars, and a pattern whose centroids
differ is refused.

Series links alternate between the top and bottom heads. Every contacted
head has a metal-1 stub to a metal-2 track beside its row. TOP and BOT leave
on metal-1 spines at the left and TAP on one at the right. The p-tap ring
around the array is SUB, the body terminal of every bar, and every dummy is
tied to it.

The unit length is the model's l. Magic extracts l as the drawn body plus
0.08 um into each head, so the body is drawn 0.16 um shorter and the
extracted resistor equals the schematic's. The shortest unit is 0.51 um,
because Magic applies its 0.35 um width rule along the body too. The pitch is
set by the 0.51 um spacing between head slots (licon.2c) rather than by
poly.2. Neither deck that signoff runs checks licon.2c, so the pitch is
conservative by about 0.14 um a bar.

In divider_feedback every row of 13 bars carries a dummy in its middle,
because 25 units per half can have no common centroid on rows of an even
number of bars.

## MIM capacitor

`mim_cap.mim_cap` draws an array of cap_mim_m3_1 units in rows and columns,
spaced by capm.2a (0.84 um), on one metal-3 bottom plate that encloses every
unit by capm.3. Each top plate is filled with mimcc contacts at a 0.4 um
pitch, kept 0.08 um inside its edge, and one metal-4 sheet over the whole
array joins the top plates, because narrower straps across the gap break
met4.5a. TOP is labelled on the metal-4 sheet and BOT on the bottom plate's
left edge. Units under capm.1 (1 um), sizes off the grid and counts that are
not whole numbers of at least one are refused. Magic takes the unit width
along x as the device's w.

Magic places the MIM plate after metal 4 in its plane order, so it counts the
metal-4 sheet over metal 3 across every top plate as wiring capacitance. In
mim_cap_cc that is about 103 fF of the 109 fF that signoff's extraction puts
between TOP and BOT, and the extracted netlist reads Cc about 4 % high. This
reading comes from the tech file and has not been checked against another
extractor.

The four-unit Cc is 2.492 pF against 2.471 pF for the single 35 x 35 um
device of the LDO core's schematic, 0.86 % more, because the model widens
every unit by 0.15 um in w and l (studies/mim_cap/run.sh, tt, 27 C, AC at
1 MHz, schematic netlists).

## Cells

| Cell | Contents | Ports |
|---|---|---|
| pass_array_small | pfet_01v8, 4 fingers of 2 um, L = 0.15 um | D, G, S |
| pass_array_ldo | pfet_01v8, 11 fingers of 5 um, L = 0.18 um | D, G, S |
| pass_array_ldo_ring | pass_array_ldo inside an n-well ring strapped to S | D, G, S |
| guard_ring_nwell_small | n-tap ring in n-well around a 4 x 4 um box | NW |
| guard_ring_nwell_large | the same around 20 x 12 um | NW |
| guard_ring_ptap_small | p-tap ring around a 4 x 4 um box | SUB |
| guard_ring_ptap_large | the same around 20 x 12 um | SUB |
| diff_pair_pfet_lvt_ea | pfet_01v8_lvt, 6.5 / 4 um each, fingers of 1.625 um, ABBA (the EA pair) | DA, DB, GA, GB, S, BULK |
| diff_pair_pfet_lvt_driver | pfet_01v8_lvt, 8 and 32 / 1 um, fingers of 2 um, BBABBBBABB (the driver pair) | DA, DB, GA, GB, S, BULK |
| diff_pair_nfet_small | nfet_01v8, 2 / 0.5 um each, fingers of 0.5 um, ABBA | DA, DB, GA, GB, S, BULK |
| diff_pair_nfet_large | nfet_01v8, 8 / 2 um each, fingers of 1 um, ABBA over BAAB | DA, DB, GA, GB, S, BULK |
| mirror_nfet_ea_load | nfet_01v8 1:1, 4 / 4 um each, fingers of 1 um, ABBA (the EA load) | IN, OUT, S, BULK |
| mirror_nfet_driver | nfet_01v8 1:24, units of 1 / 0.5 um, the diode unit in the middle (the driver mirror) | IN, OUT, S, BULK |
| mirror_pfet_bias | pfet_01v8 1:1, 2 / 2 um each, fingers of 0.5 um, ABBA (the bias mirror) | IN, OUT, S, BULK |
| mirror_pfet_tail | pfet_01v8 1:10, units of 1 / 2 um, 2 against 20 (bias diode into the driver tail) | IN, OUT, S, BULK |
| divider_feedback | five strings of five 17 um units a half, 5 rows of 13 bars, 15 dummies (the feedback divider) | TOP, TAP, BOT, SUB |
| divider_small | two strings of two 8 um units a half, ULLU over LUUL, 4 dummies | TOP, TAP, BOT, SUB |
| mim_cap_cc | 2 x 2 units of 17.5 x 17.5 um (Cc) | TOP, BOT |
| mim_cap_small | 1 x 2 units of 8 x 8 um | TOP, BOT |
| transmission_gate_mux | nfet_01v8 5 / 0.15 um and pfet_01v8 10 / 0.35 um (the probe's multiplexer switch) | A, Z, G, GB, WELL, VSS |
| transmission_gate_small | nfet_01v8 1 / 0.15 um and pfet_01v8_lvt 2 / 0.35 um | A, Z, G, GB, WELL, VSS |
| inverter_decode | pfet_01v8 2 / 0.25 um over nfet_01v8 1 / 0.15 um (the select decode) | IN, OUT, VDD, VSS |
| inverter_large | pfet_01v8 4 / 0.15 um over nfet_01v8 2 / 0.15 um | IN, OUT, VDD, VSS |
| sense_cell_probe | M1 nfet_01v8_lvt 1 / 4 um, M2 pfet_01v8 10 / 0.35 um, M3 pfet_01v8 2 / 0.25 um (the probe's sense cell) | TP, P, PB, W, G, D, VIN, VSS |
| sense_cell_small | M1 1 / 2 um, M2 5 / 0.35 um, M3 1 / 0.25 um | TP, P, PB, W, G, D, VIN, VSS |
| low_range_branch | M1p pfet_01v8 1 / 4 um with its body on its source, and two transmission_gate_mux switches (the pass gate's low-range branch) | S, G, D, C, CB, VIN, VSS |

The pass array's source rail sits on an n-tap strip, so the well is tied to
the source inside the cell and Magic's nwell.4 and LU.3 hold for a lone
array. The drain rail runs above the row. The LDO size, 55 um at L = 0.18 um,
is the one that the LDO core's schematic uses (see the LDO core design note,
Shutdown current). With an odd
finger count the row ends on a drain column.

An n-well ring paints its well over the whole enclosed box, so PMOS placed
inside share it. A ring's inner edge is the given box, and the caller leaves
the clearance to what it encloses (pass_array_ldo_ring uses difftap.3,
0.27 um, around everything but the well).

## Small cells

The switches, inverters and sense cells are drawn by one composer,
`sickle_probe/small_cell.py`, from a list of device groups. Each device is a
lone finger row with its own body tap (`sickle_probe/device.py`), and the
devices of a group sit in a row inside one guard ring: a p-tap ring for NMOS,
an n-tap ring in n-well for PMOS. Every body in a group is the ring's net, so
a PMOS whose body is not the common well gets a ring of its own (M1p, whose
body is its source S, and the transmission gate's PMOS half, whose well is its
own port WELL). A source on the body net is strapped to its tap on metal 1.
Every other net runs on a metal-4 track above the rings, reached by metal-3
spurs as in the LDO core, and each port is a metal-4 pin at the left edge.

Each ring is recorded with the devices inside it, and the build writes that
list beside the GDS (build/gds/CELL.rings.json) for the ring-closure check.

| Cell | Rings | Area (um2) |
|---|---|---|
| transmission_gate_mux | p-tap on VSS (MN), n-well on WELL (MP) | 338.2 |
| transmission_gate_small | p-tap on VSS (MN), n-well on WELL (MP) | 211.8 |
| inverter_decode | p-tap on VSS (MN), n-well on VDD (MP) | 190.1 |
| inverter_large | p-tap on VSS (MN), n-well on VDD (MP) | 220.0 |
| sense_cell_probe | p-tap on VSS (M1), n-well on VIN (M2, M3) | 527.4 |
| sense_cell_small | p-tap on VSS (M1), n-well on VIN (M2, M3) | 375.9 |
| low_range_branch | p-tap on VSS (switch NMOS), n-well on VIN (switch PMOS), n-well on S (M1p) | 797.2 |

The areas are signoff's, from `signoff run signoff/primitives.toml --only
drc,lvs,pex` on the commit that added these cells, where all seven were clean
in DRC, matched in LVS and extracted. The metal-4 tracks make these cells
larger than their devices need. They are drawn to be placed and checked on
their own, and the probe's layout will reuse the composer with the probe's
nets rather than place these cells whole.

## Ring-closure check

Extraction cannot see a guard ring, so `make rings` runs
`python -m sickle_probe.ring_check` on every ring named in the Makefile's
RING_CHECKS. It reads the built GDS with KLayout's Python module and the ring
list beside it. A ring passes only if its tap (n-tap or p-tap by its kind),
merged, is one polygon with an opening that holds the ring's centre and every
device listed inside it, and the li1 and metal 1 over that tap close the same
way. No gap is bridged, however small. It prints one line a ring, for example
`sense_cell_probe vin_nwell_ring: closed around 2 devices`, and fails on an
open ring, a device outside its ring, a ring name that is not in the cell's
list, and a GDS or list that is missing or cannot be read.

The opening is found as the smallest hole of the merged tap whose box is
centred on the ring's centre. A closed tap loop of the same kind that is not a
listed ring but has the same centre could therefore stand in for an open ring,
and tap of the same kind touching the ring from inside would move the centre
and fail a good ring. No cell has either today.

The planted fault guard_ring_finger (tests/faults/guard_ring_finger.patch)
drops one side of every ring that the generators draw. signoff's faults check
builds the layouts with it and runs `make rings`, which must fail with
`open: no closed loop of tap around its opening`. The fault
m1_width_layout_only draws the sense cell's M1 1.5 um wide in the generator
only, and LVS on sense_cell_probe must fail.

## Schematics

Each cell's schematic is an xschem drawing netlisted by xschem in the build.
The matched cells' drawings are written by tools/draw_matched_sch.py from a
table of their devices, kept apart from the layout generators so that LVS
holds each layout to it. The dividers' drawings are written by
tools/divider_sch.py from the sizes in the library. pytest fails when a
committed drawing differs from its tool's output. Dummies are drawn as
devices with their terminals shorted, as in the layout.

The probe's cells (transmission_gate_mux, inverter_decode, sense_cell_probe,
low_range_branch) are the drawings that the probe's schematic uses as
sub-blocks. transmission_gate_small, inverter_large and sense_cell_small are
copies of those drawings with the second sizes.

## Matching

The kit gives every MOS a threshold shift of A / sqrt(w l m) with a
per-instance Gaussian draw, and every res_xhigh_po body a relative shift of
4.64 % um / sqrt(w l). The extracted cells hold one instance per finger or
bar, so the hand calculation works from the drawn finger. For the nfet_01v8
the kit multiplies the shift by a geometry factor, (0.064 / l + 0.992)
(0.245 / w + 0.965) (0.056 / (w l) + 0.999), which is 1.272 for a 1 x 2 um
finger. The pfet_01v8_lvt term carries no such factor. A pair's offset with
equal drain currents is the difference of its two devices' thresholds, so it
is sqrt(2) times one device's sigma, and a device of n fingers has 1 / sqrt(n)
of one finger's.

| Figure | Hand calculation | Monte Carlo, 200 samples | Ratio |
|---|---|---|---|
| EA pair offset (pfet_01v8_lvt, 10.89 mV um, four 1.625 x 4 um fingers a device) | 10.89 / sqrt(6.5) / 2 x sqrt(2) = 3.02 mV | 2.84 mV | 0.94 |
| Large nfet pair offset (nfet_01v8, 3.356 mV um, eight 1 x 2 um fingers a device) | 3.356 x 1.272 / sqrt(2) / sqrt(8) x sqrt(2) = 1.51 mV | 1.60 mV | 1.06 |
| Feedback divider, VOUT shift with VREF at 0.6 V (25 units of 0.35 x 17 um a half) | 1.90 % a unit, 0.380 % a half, 0.5 x sqrt(2) x 0.380 % = 0.269 % of 1.2 V = 3.23 mV | 3.28 mV | 1.02 |

The Monte Carlo figures are signoff's, from `signoff run
signoff/primitives.toml` on the extracted cells at tt, 27 C, on the commit
that added these cells. Each bench forces the figure exactly: the pair
benches hold both drains at one voltage and search the gate difference that
balances the drain currents to 1 pA (a search that does not settle prints
nan, which fails), and the divider bench holds TOP at 1.2 V. A sigma from
200 samples is good to about 5 %, and each row holds its figure within a
factor of 1.3 of the hand calculation either way, so a factor of 2 in the
cell, the bench or the kit's use fails the row. The benches themselves are
tested in pytest against a planted gate source of either sign and a planted
series resistance in the divider's upper half, and a pair that cannot
balance must print nan.

The kit's geometry factor falls with finger width. By hand, the same nfet
pair drawn as one 8 x 2 um finger a device would have a factor of 1.022 and
1.21 mV, so the 1 um fingers cost it a quarter more sigma, which a designer choosing the
finger width should weigh.

## Sign-off

`signoff run signoff/primitives.toml` runs both DRC decks, LVS and extraction
on every cell. On the commit that added the matched cells, and again on the
commit that moved the pass array to 11 fingers at L = 0.18 um, all 19 cells
were clean in DRC and extraction, and the 15 cells with devices matched in LVS.
signoff refuses LVS on a lone ring, because its schematic holds no device, so
that item stands in signoff/pending as a tool row, and `make device-free`
holds each ring's extracted netlist to its schematic instead: the same port,
no device and no other net.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| pass_array_ldo drain current, gate at VSS, drain at 1.164 V | 5.91 mA | 2.99 mA | 8.51 mA | `signoff run signoff/primitives.toml`, extracted, 55 um array at L = 0.18 um |

The row asks for 2.5 mA (the 2 mA load with 25 % margin) with the gate at
VSS. It is only an upper bound on what the array gives in the LDO, where the
driver's floor sits above VSS.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| pass_array_small | 10.17 | 4.2 |
| pass_array_ldo | 41.07 | 18.5 |
| pass_array_ldo_ring | 63.23 | 23.8 |
| guard_ring_nwell_small | 26.83 | 4.7 |
| guard_ring_nwell_large | 279.15 | 39.2 |
| guard_ring_ptap_small | 25.71 | 0 |
| guard_ring_ptap_large | 275.38 | 0 |
| diff_pair_pfet_lvt_ea | 220.42 | 83.6 |
| diff_pair_pfet_lvt_driver | 147.45 | 63.6 |
| diff_pair_nfet_small | 38.17 | 12.0 |
| diff_pair_nfet_large | 193.64 | 62.4 |
| mirror_nfet_ea_load | 158.45 | 44.6 |
| mirror_nfet_driver | 130.96 | 49.0 |
| mirror_pfet_bias | 91.49 | 39.8 |
| mirror_pfet_tail | 347.17 | 160.6 |
| divider_feedback | 1385.5 | 144.1 |
| divider_small | 185.41 | 19.3 |
| mim_cap_cc | 1304.7 | 136.7 |
| mim_cap_small | 141.75 | 17.5 |

The areas and wiring capacitances are signoff's figures from the same runs (the
pass arrays' from the second).
The single-row cells are long and thin (mirror_pfet_tail is about 111 x 3 um,
diff_pair_pfet_lvt_ea about 53 x 4 um), and their metal-3 straps sit outside
the tap ring on the right. The floorplan of the LDO core may fold them into
two rows.
