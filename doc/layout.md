# LDO core layout

ldo_core is drawn by sickle_probe/ldo_core_layout.py from the library's cells
and nothing else: the pass array in its n-well ring, the EA pair and the
driver pair from the diff-pair generator, the mirrors from the mirror
generator, the feedback divider, the four-unit MIM capacitor, and the single
transistors and the two resistor bars (the bias resistor XRB and the gate
pull-up XRG) from sickle_probe/device.py. The layout is flat, and every net
between blocks runs on a metal-3 spur into a metal-4 track. `make layouts`
writes build/gds/ldo_core.gds with the rest of the library.

![ldo_core](img/ldo_core.png)

The picture is written in batch by `$PYTHON_EXE tools/layout_png.py
build/gds/ldo_core.gds doc/img/ldo_core.png` with the kit's KLayout layer
colours, from the GDS built with XRG at 8 um, MPD at 1.86 um and the
driver tail at 36 um.

## Floorplan

The tile is 167.8 x 125.4 um. From left to right and bottom to top:

| Group | Contents | Ring |
|---|---|---|
| divider | divider_feedback, 11.1 x 122.4 um, at the left edge | its own p-tap ring (SUB) |
| NMOS | the EA load and the driver mirror side by side, then a row of the eight single NMOS devices and the bias resistor | p-tap ring on VSS |
| channel | one metal-4 track per net, 17 tracks at 0.65 um pitch | none |
| PMOS | a row of the seven single PMOS devices, then the EA pair and the driver pair, then the 36-unit bias mirror mirror_pfet_pb (four rows); the single devices and the bias mirror end where the driver pair ends, so the gate node's devices sit next to the pass array | n-well ring on VIN |
| gate pull-up | XRG, one res_xhigh_po_0p35 bar of l = 17 um, upright right of the PMOS group and level with its single row | its own p-tap ring (XRG/ptap_ring, VSS) |
| pass array | pass_array_ldo_ring beside the VIN and VOUT pins at the right edge | its own n-well ring |
| Cc | mim_cap_cc above the pass array, beside the groups | none |

The regular PMOS rows (the single devices and the bias mirror) and the lvt
row (the two pairs) are separate rows. The single devices share one body rail
along their row, joined to the group ring, and each device whose source is
the supply has its source rail tied to its body tap.

## Routing

Every port of a block is taken up to metal 3 where it lies, by via1 and via2
on a metal-1 port or via2 alone on a metal-2 track, and a metal-3 spur runs
straight to its net's track in the channel. Where the straight column is
taken, the spur steps sideways on metal 2 first. Ports with the fewest
places for a spur are routed first, and the gate net takes each port at its
right end, towards the pass array. An upright port, such as a head of XRG,
is taken at the end nearest its track instead. The router keeps every
spur, pad and track of one net clear of every other net's metal and of the
blocks' own metal 2 to metal 4 by the layer's spacing, and it keeps one net's
pieces either touching or a full spacing apart. Netgen's LVS is the judge of
connectivity; the router keeps no netlist.

The architecture note planned metal 2 and metal 3 between cells. The matched
cells already run their tracks on metal 2 over the whole length of each row,
so the spurs run on metal 3 and the tracks on metal 4, which also carries
the VIN and VOUT straps as planned.

| Net | Path |
|---|---|
| VIN | 2 um metal-4 strap from the pass array's source rail to the VIN pin; the source rail carries a via stack from metal 1 to metal 4 along its length; a spur joins the strap to the VIN track, and another comes down from XRG's upper head |
| VOUT | 2 um metal-4 strap from the drain rail to the VOUT pin, and nothing else |
| SENSE | a metal-4 line along the top edge from the SENSE pin, above the divider, to Cc, with metal-3 drops to the divider's top rail and to the top edge of Cc's bottom plate at its left end |
| ea | the EA output's track, and a metal-4 stub into Cc's top plate from its left edge |
| gate | one track from the driver mirror, the bias mirror, MPD, ME3, MSE and XRG's lower head to the pass array's gate pad |
| fb | the divider's tap rail and the EA pair's gate, on the track next to the divider |
| VSS, VREF, EN | tracks that run to pins at the left edge; a spur joins XRG's ring to the VSS track |

Nothing but Cc's own bottom plate is on metal 3 under its top plate. The
gate, ea and fb tracks run in the channel. Their metal-3 and metal-4
lengths are 226 um (gate), 220 um (ea, which reaches the EA, the load, the
driver pair and Cc) and 41 um (fb), now that each runs on to its probe pin
at the left edge. The nearest approach of the gate net's metal to the VOUT
net's is 4.5 um (the gate spur into the pass array), of ea's 4.1 um (the
spur from Cc's stub down past the pass array), and of fb's 106 um. These
figures are read from the generator's routed wires (sum of the long sides
of every metal-3 and metal-4 piece, nearest edges), for the layout with the
gate pull-up (the gate read 219 um before it). Pins are labels on metal 4,
the highest metal the core uses, at the tile edge, named as the ports.

### Cc on SENSE

Cc's bottom plate hangs on SENSE, so that the loop bench's Tian probe
between VOUT and SENSE opens the Miller loop as well as the divider. SENSE
is a Kelvin line, which meets VOUT only at the load outside the block, so
no SENSE metal comes near the VOUT strap. The line is 183.8 um of metal 3
and 4 and runs along the top edge, above every group, 42 um from the
nearest gate metal, 33 um from ea's and 52 um from fb's. The bottom plate
sits 8.1 um above the VOUT strap, as placed before. The line's drawn
resistance from the pin to the plate is about 22 ohm (sheet values of the rules
module, vias left out), which puts a zero with Cc near 3 GHz.

The extracted wiring capacitance of each net is the sum of every capacitor
on a piece of the net, as the extracted study counts it. Both columns come
from `signoff extract signoff/ldo.toml ldo_core`, run on the previous layout
(Cc on VOUT, built with its own schematic) and on this one:

| Net | Cc on VOUT | Cc on SENSE |
|---|---|---|
| SENSE | 32.6 fF | 176.1 fF |
| ea | 186.6 fF | 186.5 fF |
| VOUT | 149.4 fF | 16.5 fF |
| gate | 111.4 fF | 111.4 fF |

The 109.6 fF between ea and the bottom plate belongs to Cc's own fringe
and moved from VOUT to SENSE with it. The rest of SENSE's rise is the plate
and the new line to VSS (29.1 to 63.1 fF). signoff's pex figure for the
whole core is 1300.9 fF before and 1311.6 fF after (`signoff run
signoff/ldo.toml --only drc,lvs,pex` on each layout), with the tile unchanged
at 21,053 um2. The gate reads 111.4 fF in both, against the 91.6 fF of
the first extracted study, which was taken before the gate track ran on to
its pin at the left edge.

The straps are 2 um of metal 4, which carries 13.6 mA at the kit's average
DC limit of 6.8 mA/um, against the 2 mA load. The via stacks on the pass
array's rails are sized by the routing module for 2 mA.

### Gate pull-up

The gate node is damped at schematic level by a pull-up resistor XRG from
GATE to VIN (res_xhigh_po_0p35, l = 8 um, 58.8 kOhm at tt, 27 C, body on VSS;
it was 17 um and 125 kOhm until row 6's probe shift called for more
conductance, LDO core design note, Sizing) and
a wider replica diode MPD (1.86 um instead of 1.22 um, L = 0.18 um). The
resistor gives the gate a conductance that does not vanish at no load.
The layout places them as follows.

- MPD keeps its place at the right end of the single PMOS row, which stays
  right-aligned to the driver pair.
- XRG is one resistor bar, upright in the free space right of the PMOS
  group and above the channel, 3.1 um right of MPD and level with the
  single PMOS row. Its body is the substrate, and it stands outside the
  n-well in a p-tap ring of its own, spaced from the PMOS group's n-well by
  difftap.11. The body tap SUB is tied to the top of that ring on metal 1,
  and a spur joins the ring's bottom side to the VSS track.
- The lower head P is the GATE end. Its spur drops 5.8 um straight to the
  GATE track, which already passed underneath on its way to the pass
  array's gate pad, so the track is no longer than before.

The distances above were read on the layout with the 17 um bar. The 8 um
bar keeps its lower head and its place right of the PMOS group and is
shorter at the top; the pb mirror in that group is one column wider with
the 36 um tail. The tile stays at 21,053 um2 (`signoff run signoff/ldo.toml
--only drc,lvs,pex`).
- The upper head M steps one pitch right on metal 2 and runs down beside
  the bar to the VIN track at the top of the channel.
- The nearest switching line is EA's riser to Cc, 11.4 um right of the bar.
  The nearest dtail metal is 32 um away.

The pass array does not move. Its position is set by the NMOS ring, which
reaches 10.7 um further right than the PMOS ring, and the bar's ring ends
7.1 um short of it. The gate's capacitance is summed over every piece of
the net, as the extracted study counts it, from `signoff extract
signoff/ldo.toml ldo_core`: the first column from the extraction of the
committed layout (Cc on SENSE, 40,258 resistors), the second from this one.
The first column's pex figure and area are those quoted above, and the
second's come from `signoff run signoff/ldo.toml --only drc,lvs,pex`,
where drc, lvs (110 devices and 9 ports) and pex pass. `make rings` finds
XRG/ptap_ring closed around its bar, with every other ring.

| Figure | Cc on SENSE | Gate pull-up |
|---|---|---|
| gate, extracted wiring | 111.4 fF | 113.2 fF |
| of it to VIN | 34.4 fF | 35.3 fF |
| of it to VSS | 17.9 fF | 18.8 fF |
| gate, metal-3 and metal-4 length | 219 um | 226 um |
| pex, whole core | 1311.6 fF | 1318.7 fF |
| tile | 21,053 um2 | 21,053 um2 |

The gate's coupling to dtail (26.3 fF) and to pb (17.4 fF) is unchanged.
The spec rows and the ringing rows have not been run on this layout. The
extracted study (First extracted figures) was run after the driver's tail
device in the bias mirror was widened from 20 to 32 um, which raises the
gate's extracted wiring to 125.5 fF.

## Sign-off

`signoff run signoff/ldo.toml` checks ldo_core's layout, extracted with wire
resistance (parasitics = "rc"):

| Check | ldo_core |
|---|---|
| drc | pass (KLayout deck and Magic's full rules) |
| lvs | pass, against the core's schematic, whose matched devices, divider and Cc are instances of the library's cells |
| pex | pass |

ldo's rows still run on its schematic, because ldo holds the probe's ports
and has no layout yet.

The extracted netlist with Cc on SENSE (`signoff extract`) holds 40,258
resistors and 1,177 capacitors, the one with the gate pull-up 40,274
and 1,177, and the one with the 32 um driver tail 51,829 and 1,177. VIN
has 30,402 of the resistors and VSS 8,426 in the first, 28,954 and 9,870
in the second, and 40,397 and 9,870 in the third (counted by a resistor's
first terminal), from the tap strips and rings, whose contacts cut the
metal into short pieces.

## Reduced extraction

`make extracted` writes a reduction of Magic's netlist of ldo_core
(`sickle_probe.reduce`) for the benches to run on. Magic's netlist of
the present core holds 48,868 resistors, 38,483 of them on VIN and 8,769 on
VSS, on only 838 and 422 nodes. The reduction works on VIN and VSS alone:

- Every supply node that holds no device terminal is eliminated exactly
  (star to mesh), least degree first, and its capacitors are shared among its
  neighbours in proportion to their conductance.
- Links are then dropped weakest first, for as long as every node's
  resistance to its pin stays within 10 % of its exact value. A link at a
  pass device's source is never dropped.
- A bulk on a supply net is tied to its device's own source on that net, or
  to the pin where the device has none.
- Every resistor of the other nets, VOUT and the gate among them, is kept.

Two rules of the plan were tried first and dropped. Dropping a link below a
tenth of the smaller end's conductance cut VIN and VSS into islands, because a
source node's conductance is dominated by its link to a dead end. With a
spanning tree kept, that left 3,272 resistors, but a node's resistance to its
pin was off by up to 211 times. Tying every bulk to the pin moved the phase
margin at 2 mA by +0.35 deg.

The reduced netlist holds 17,012 resistors and 10,017 capacitors, with all
1,399.9 fF of Magic's capacitance. With ldo_core's `extracted` key naming
it, signoff's drc, lvs and pex passed, but in that sign-off run the
invisibility bench, which holds the extracted core, ended 3 of its 60 runs
with ngspice errors (at -40 C and 2 mA at tt, 1.6 V, fs, 1.95 V and ss,
1.6 V). The runs went on through gmin stepping and their post script read
figures, but ngspice printed "out of range for ^" during Newton's
iterations, with "singular matrix" warnings at a VIN node and at divider
nodes of the reduced core. Rerun without the probe's P-low node set, tt,
1.6 V printed no error and ss, 1.6 V still did (fs, 1.95 V was cut short).
Elimination joins each removed node's neighbours, so the VIN nodes that
remain carry dense links (one tap node holds 153, from 115 Ohm to 150 MOhm
with a median of 166 kOhm), and we suspect that the matrix's conditioning
suffers. ldo_core therefore still signs off on Magic's netlist, and the
invisibility bench keeps its own node set without the probe's.

`studies/extracted/reduce_compare.py` runs both netlists at tt, 27 C, 1.8 V
with KLU:

| Figure | Full | Reduced | Difference | Allowed |
|---|---|---|---|---|
| undershoot, load_step from no load | 70.824 mV | 70.851 mV | +0.027 mV | 0.5 mV |
| VOUT at 2 mA | 1.19622 V | 1.19632 V | +0.10 mV | 0.2 mV |
| phase margin at 2 mA | 54.368 deg | 54.343 deg | -0.025 deg | 0.3 deg |
| kick decay ratio at 2 mA, VOUT | 0.1955 | 0.1939 | -0.0016 | 0.02 |
| kick decay ratio at 2 mA, gate | 0.1907 | 0.1935 | +0.0028 | 0.02 |
| VIN pin to the lowest finger source, 2 mA | 36.93 mV | 37.26 mV | +0.33 mV | 2 mV |
| highest finger drain to the VOUT pin, 2 mA | 39.27 mV | 39.24 mV | -0.03 mV | 2 mV |

The loop and small_step were compared at 2 mA only. The gain in run time is
small (CI time note, KLU and the reduced core).

## First extracted figures

The rows' benches instantiate ldo, which is not laid out yet, so the
extracted figures come from a study run outside signoff.
`studies/extracted/run.py` runs the loop, small_step and probe_ldo benches
on xschem's schematic netlist of ldo_core and on
build/extracted/ldo_core.spice (`signoff extract signoff/ldo.toml
ldo_core`, wire resistance and capacitance, not reduced), one ngspice
thread a run. The loop and small_step decks see ldo_core alone under the
block's ports (studies/core_as_ldo.spice), without the probe. probe_ldo
needs the probe, so there ldo_core and the probe's schematic are wired as
ldo wires them (studies/core_probe_as_ldo.spice, which the script checks
against ldo's schematic netlist), and the bench's post script is run in
the run folder as signoff runs it. Each bench runs at tt, 27 C, 1.8 V at 0
and 2 mA, and at the worst points that the schematic gave with the probe
attached, each at its own load.

Every extracted run uses ngspice's KLU solver. On the previous extraction
(40,274 resistors) it ran the loop and small_step at tt, 27 C, 1.8 V, no
load in 15.3 and 35.5 s, against 79.3 and 201.6 s with the default sparse
solver, and gave the same figures to four digits.

### On the present core

The figures below come from one run of `WORKERS=3 python3
studies/extracted/run.py` (1,371 s wall time beside a sign-off run) on the
core with the 58.8 kOhm gate pull-up, MPD at 1.86 um and the driver tail at
36 um, in the schematic and the layout, with the 100 fC kick into the gate.
The schematic column is the core without the probe; the points are the worst
of the sign-off run of this core with the probe attached, then those of the
core before it.

| Bench | Load | Point | Figure | Schematic | Extracted | Limit |
|---|---|---|---|---|---|---|
| loop | 0 | tt, 27 C, 1.8 V | phase margin | 74.6 deg | 68.9 deg | at least 45 deg |
| loop | 2 mA | tt, 27 C, 1.8 V | phase margin | 73.0 deg | 54.4 deg | at least 45 deg |
| loop | 2 mA | ss, 125 C, 1.95 V | phase margin | 67.1 deg | 48.9 deg | at least 45 deg |
| loop | 500 uA | ss, 125 C, 1.95 V | phase margin | 65.0 deg | 46.8 deg | at least 45 deg |
| loop | 50 uA | ss, 125 C, 1.95 V | phase margin | 67.4 deg | 49.8 deg | at least 45 deg |
| loop | 0 | ff, 125 C, 1.95 V | phase margin | 69.3 deg | 65.5 deg | at least 45 deg |
| small_step | 0 | tt, 27 C, 1.8 V | decay ratio | 0.123 | 0.169 | at most 0.3 |
| small_step | 2 mA | tt, 27 C, 1.8 V | decay ratio | 0.125 | 0.196 | at most 0.3 |
| small_step | 0 | ff, 125 C, 1.95 V | decay ratio | 0.160 | 0.194 | at most 0.3 |
| small_step | 1 mA | ff, -40 C, 1.95 V | decay ratio | 0.084 | 0.237 | at most 0.3 |
| small_step | 0 | sf, -40 C, 1.95 V | decay ratio | 0.097 | 0.261 | at most 0.3 |
| small_step | 50 uA | ss, 125 C, 1.95 V | decay ratio | 0.083 | 0.251 | at most 0.3 |
| probe_ldo | 0 | tt, 27 C, 1.8 V | error | 7.53 mV | 7.53 mV | at most 30 mV |
| probe_ldo | 2 mA | tt, 27 C, 1.8 V | error | 8.50 mV | 7.83 mV | at most 30 mV |
| probe_ldo | 2 mA | ss, -40 C, 1.95 V | error | 9.79 mV | 10.21 mV | at most 30 mV |
| probe_ldo | 2 mA | sf, -40 C, 1.95 V | error | 9.69 mV | 9.20 mV | at most 30 mV |

Every small_step decay ratio comes from the kick; after the steps the
largest reading is 0.079 (VOUT after the step back at ff, 125 C, no load).
The loop holds 45 deg and the kick 0.3 at every point run, but extraction
still costs the loop up to 18.7 deg (tt, 2 mA), and 46.8 deg at ss, 125 C,
1.95 V, 500 uA leaves 1.8 deg above the row. The gate net carries 129.6 fF
of extracted wiring, ea 186.5 fF, FB 69.2 fF and SENSE 176.1 fF. The strap
drops are unchanged (36.9 mV to the lowest finger's source, 39.3 mV from
the highest finger's drain at 2 mA, tt, 27 C, 1.8 V), and the driver's
-3 dB frequency at 2 mA still falls to 1.11 to 1.26 times the inner loop's
crossover on the extracted core (2.40 to 2.67 on the schematic). probe_ldo's
error moves by at most 0.7 mV with extraction, and P's kick stays under
0.04 mV. An extracted probe_ldo run took 462 to 1,099 s against 20 to 58 s
on the schematic.

### After the redamping

The figures below come from one run of `python3 studies/extracted/run.py`
with WORKERS=2 on this machine (extracted study run), on the redamped core
with the driver's tail device at 32 um and XRG at 125 kOhm in the schematic
and the layout. The schematic column is the core without the probe. That
run's kick drew its 100 fC out of the gate, the opposite sense to the one
the benches now use (LDO core design note, Probe and kick), so its
small_step column reads the large-signal recovery at no load. The table
of the present core above replaces it.

| Bench | Load | Point | Figure | Schematic | Extracted | Limit |
|---|---|---|---|---|---|---|
| loop | 0 | tt, 27 C, 1.8 V | phase margin | 70.5 deg | 56.5 deg | at least 45 deg |
| loop | 2 mA | tt, 27 C, 1.8 V | phase margin | 72.8 deg | 54.4 deg | at least 45 deg |
| loop | 50 uA | ss, 125 C, 1.95 V | phase margin | 63.4 deg | 46.3 deg | at least 45 deg |
| loop | 0 | ff, 125 C, 1.95 V | phase margin | 68.0 deg | 56.2 deg | at least 45 deg |
| small_step | 0 | tt, 27 C, 1.8 V | decay ratio | 0.360 | 0.280 | at most 0.3 |
| small_step | 2 mA | tt, 27 C, 1.8 V | decay ratio | 0.155 | 0.201 | at most 0.3 |
| small_step | 0 | sf, -40 C, 1.95 V | decay ratio | 0.580 | 1.137 | at most 0.3 |
| small_step | 50 uA | ss, 125 C, 1.95 V | decay ratio | 0.159 | 0.282 | at most 0.3 |
| probe_ldo | 0 | tt, 27 C, 1.8 V | error | 7.53 mV | 7.53 mV | at most 30 mV |
| probe_ldo | 2 mA | tt, 27 C, 1.8 V | error | 8.50 mV | 7.82 mV | at most 30 mV |
| probe_ldo | 2 mA | sf, -40 C, 1.95 V | error | 9.69 mV | 9.16 mV | at most 30 mV |

Every small_step decay ratio comes from the kick. After the steps away and
back every signal reads 0, except the gate after the step back at ss,
125 C on the extracted core (0.002).

| Load | Point | Kick, VOUT, schematic | Kick, VOUT, extracted | Kick, gate, schematic | Kick, gate, extracted |
|---|---|---|---|---|---|
| 0 | tt, 27 C, 1.8 V | 0.220 | 0.211 | 0.360 | 0.280 |
| 2 mA | tt, 27 C, 1.8 V | 0.048 | 0.201 | 0.155 | 0.198 |
| 0 | sf, -40 C, 1.95 V | 0.252 | 1.137 | 0.580 | 0.437 |
| 50 uA | ss, 125 C, 1.95 V | 0.102 | 0.282 | 0.159 | 0.205 |

Extraction costs the loop 12 to 18 deg of phase margin at every point,
while the crossover moves by at most 16 % (1.40 to 1.42 MHz at tt, no
load, 29.6 to 24.8 MHz at 2 mA). At ss, 125 C, 1.95 V, 50 uA only 1.3 deg
are left above the row. The cause is the gate net's coupling to the
driver's tail and the bias line. In a hand check on the same decks (not
part of the study script), the extracted capacitance between the gate,
ea, FB or SENSE and every other net (443 fF over 96 pairs of nets), lumped
into the schematic core, gives 60.9, 55.2, 48.1 and 61.8 deg at the four
loop points, and the gate's share alone 59.7, 55.6, 47.4 and 60.9 deg.
The gate's couplings to dtail (33.0 fF), pb (19.5 fF), db and tail cost 5
to 16 deg on their own, whereas all 125.5 fF of the gate's wiring taken to
ground costs 4 to 5 deg.

The 1.137 at sf, -40 C, no load is not a growing ring. After the kick,
VOUT's extrema about its final value are +11.8, -2.67, -1.38 and
-1.57 mV, so the last two lie on the same side of the final value, as a
shoulder in VOUT's recovery. The measure counts that pair because the
earlier one is more than a tenth of the first extremum. The schematic core
with the lumped capacitors of the hand check shows the same shoulder
(1.140). The gate itself decays by 0.437 there.

probe_ldo's error moves by at most 0.7 mV with extraction, and the kick
that P gives the probed node stays under 0.05 mV at every point.

The worst points were found with the probe attached, before the driver's
tail was widened. On that schematic the same decks with the probe read a
kick decay of 0.513 (sf, -40 C) and 0.339 (ss, 125 C), and on the current
schematic 0.525 and 0.323, against 0.580 and 0.159 for the core alone. The
probe alone moves the ss, 125 C point by more than extraction does, so the
core's figures here do not stand in for the ringing rows, which need ldo
extracted with the probe.

With KLU, an extracted run took 23 to 31 s for the loop, 55 to 61 s for
small_step and 360 to 771 s for probe_ldo, against 0.6 to 0.7 s, 1.9 to
2.5 s and 18 to 31 s on the schematic. The whole study took 1,165 s on two
workers.

### Before the redamping

These figures were made by the same study on the core with Cc's bottom
plate on VOUT, before the gate was damped, in the schematic and the layout.
The study no longer runs regulation, load_step or quiescent, and these rows
have not been rerun. Its loop and small_step rows of that core are replaced
by the tables above.

| Bench | Load | Point | Figure | Schematic | Extracted | Limit |
|---|---|---|---|---|---|---|
| regulation | 0 | tt, 27 C, 1.8 V | vout | 1.2027 V | 1.2027 V | 1.164 to 1.236 V |
| regulation | 0 | fs, 125 C, 1.6 V | vout | 1.2144 V | 1.2126 V | 1.164 to 1.236 V |
| regulation | 2 mA | tt, 27 C, 1.8 V | vout | 1.1966 V | 1.1964 V | 1.164 to 1.236 V |
| regulation | 2 mA | fs, 125 C, 1.6 V | vout | 1.1914 V | 1.1886 V | 1.164 to 1.236 V |
| load_step | | tt, 27 C, 1.8 V | undershoot | 78.3 mV | 83.8 mV | at most 150 mV |
| load_step | | fs, 125 C, 1.6 V | undershoot | 95.0 mV | 102.3 mV | at most 150 mV |
| quiescent | | tt, 27 C, 1.8 V | VIN current | 23.12 uA | 23.11 uA | at most 60 uA |
| quiescent | | ff, 125 C, 1.95 V | VIN current | 34.43 uA | 34.61 uA | at most 60 uA |

The largest moves were the undershoot (+5.5 to +7.2 mV) and VOUT at 2 mA,
fs, 125 C (-2.8 mV).

### Gate node and inner loop

The gate node's extracted wiring capacitance (every extracted capacitor on
a piece of the gate net) is 125.5 fF with the 32 um driver tail (extracted
study run), against 63.3 fF of gate capacitance of the pass array at the
operating point on the schematic (tt, 27 C, 1.8 V, 2 mA). The largest
parts are coupling to VIN (38.5 fF), to dtail (33.0 fF) and to pb
(19.5 fF). The first core layout gave 91.6 fF, of it 26 fF to dtail, most
of it along the bias mirror's metal-2 tracks, where OUT3 (dtail) and OUT4
(gate) run side by side over its four rows. The coupling to dtail grew
with the tail device (26.3 fF with the 20 um tail).

The driver's -3 dB frequency, read from v(gate)/v(ea) in the closed loop
at 2 mA, halves with extraction, and its ratio to the inner loop's
crossover (A_driver gm_pass / (2 pi C_L), gm_pass from the schematic's
device at the same point) falls from above 2 to just above 1:

| Point | Crossover, schematic | Driver -3 dB, schematic | Ratio | Crossover, extracted | Driver -3 dB, extracted | Ratio |
|---|---|---|---|---|---|---|
| ff, 125 C, 1.95 V | 31.6 MHz | 78.4 MHz | 2.48 | 33.3 MHz | 35.9 MHz | 1.08 |
| fs, 125 C, 1.95 V | 29.0 MHz | 65.8 MHz | 2.27 | 28.4 MHz | 34.3 MHz | 1.21 |
| tt, 27 C, 1.8 V | 32.2 MHz | 83.5 MHz | 2.59 | 33.4 MHz | 38.8 MHz | 1.16 |

The ratio is a design figure, not a row. The loop figures above point the
same way as the first layout did: the next steps are a gate net that does
not run beside dtail in the bias mirror (a track order of the mirror
generator) and a shorter gate track.

### Strap drops

With 2 mA at tt, 27 C, 1.8 V, the pass array's finger terminals on VIN sit
20.5 mV below the VIN pin (37 mV at the lowest finger), and those on VOUT
sit 20 mV above the VOUT pin (39 mV at the highest), read from the extracted
netlist's node voltages (extracted study run on the first core layout).
The run on the redamped core with the 32 um driver tail reads the same
36.9 mV at the lowest finger and 39.3 mV at the highest, because the pass
array and its straps did not change. Measured that way, both
miss the 5 mV that the straps were meant to hold. Two hand reruns of the
study's strap deck, printing every piece of VOUT and the pieces of VIN
within four resistors of the fingers (not part of the study script), place
the drop: the strap pieces over the rails sit 2.2 mV below the VIN pin and
3.3 mV above the VOUT pin, and the other 17 to 18 mV lie inside
pass_array_ldo_ring, between its rails and the fingers' diffusion, in the
source and drain columns and their contacts. So the straps themselves hold
the 5 mV, and the array's columns do not; the array's drop counts against
dropout like the device's own resistance. The figure is listed in
signoff/pending under the core's release row.
