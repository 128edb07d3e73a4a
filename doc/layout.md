# LDO core layout

ldo_core is drawn by sickle_probe/ldo_core_layout.py from the library's cells
and nothing else: the pass array in its n-well ring, the EA pair and the
driver pair from the diff-pair generator, the mirrors from the mirror
generator, the feedback divider, the four-unit MIM capacitor, and the single
transistors and the bias resistor from sickle_probe/device.py. The layout is
flat, and every net between blocks runs on a metal-3 spur into a metal-4
track. `make layouts` writes build/gds/ldo_core.gds with the rest of the
library.

![ldo_core](img/ldo_core.png)

The picture is written in batch by `$PYTHON_EXE tools/layout_png.py
build/gds/ldo_core.gds doc/img/ldo_core.png` with the kit's KLayout layer
colours, from the GDS of the commit that added it.

## Floorplan

The tile is 167.8 x 125.4 um. From left to right and bottom to top:

| Group | Contents | Ring |
|---|---|---|
| divider | divider_feedback, 11.1 x 122.4 um, at the left edge | its own p-tap ring (SUB) |
| NMOS | the EA load and the driver mirror side by side, then a row of the eight single NMOS devices and the bias resistor | p-tap ring on VSS |
| channel | one metal-4 track per net, 17 tracks at 0.65 um pitch | none |
| PMOS | a row of the seven single PMOS devices, then the EA pair and the driver pair, then the 36-unit bias mirror mirror_pfet_pb (two rows) | n-well ring on VIN |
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
taken, the spur steps sideways on metal 2 first. The router keeps every
spur, pad and track of one net clear of every other net's metal and of the
blocks' own metal 2 to metal 4 by the layer's spacing, and it keeps one net's
pieces either touching or a full spacing apart. Netgen's LVS is the judge of
connectivity; the router keeps no netlist.

| Net | Path |
|---|---|
| VIN | 2 um metal-4 strap from the pass array's source rail to the VIN pin; the source rail carries a via stack from metal 1 to metal 4 along its length; a spur joins the strap to the VIN track |
| VOUT | 2 um metal-4 strap from the drain rail to the VOUT pin; Cc's bottom plate joins it by a metal-3 link at the capacitor's lower right corner |
| SENSE | its own metal-3 line from the SENSE pin at the top edge down to the divider's top rail |
| ea | the EA output's track, and a metal-4 stub into Cc's top plate from its left edge |
| gate | one track from the driver mirror, the bias mirror, MPD, ME3 and MSE to the pass array's gate pad |
| fb | the divider's tap rail and the EA pair's gate, on the track next to the divider |
| VSS, VREF, EN | tracks that run to pins at the left edge |

Nothing but Cc's own bottom plate is on metal 3 under its top plate. The
gate, ea and fb tracks run in the channel. The nearest approach of the gate
net's metal to the VOUT net's is 4.5 um (the gate spur into the pass array),
of ea's 4.1 um (the spur from Cc's stub down past the pass array), and of
fb's 104 um. Pins are metal-4 labels at the tile edge, named as the ports.

The straps are 2 um of metal 4, which carries 13.6 mA at the kit's average
DC limit of 6.8 mA/um, against the 2 mA load. The via stacks on the pass
array's rails are sized by the routing module for 2 mA.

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

The extracted netlist holds 40,294 resistors and 1,175 capacitors. VIN has
30,441 of the resistors and VSS 8,426, from the tap strips and rings, whose
contacts cut the metal into short pieces.
