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

## Cells

| Cell | Contents | Ports |
|---|---|---|
| pass_array_small | pfet_01v8, 4 fingers of 2 um, L = 0.15 um | D, G, S |
| pass_array_ldo | pfet_01v8, 9 fingers of 5 um, L = 0.15 um | D, G, S |
| pass_array_ldo_ring | pass_array_ldo inside an n-well ring strapped to S | D, G, S |
| guard_ring_nwell_small | n-tap ring in n-well around a 4 x 4 um box | NW |
| guard_ring_nwell_large | the same around 20 x 12 um | NW |
| guard_ring_ptap_small | p-tap ring around a 4 x 4 um box | SUB |
| guard_ring_ptap_large | the same around 20 x 12 um | SUB |

The pass array's source rail sits on an n-tap strip, so the well is tied to
the source inside the cell and Magic's nwell.4 and LU.3 hold for a lone
array. The drain rail runs above the row. The LDO size, 45 um, is the one
that the LDO core's schematic uses (see the LDO core design note). With an odd
finger count the row ends on a drain column.

An n-well ring paints its well over the whole enclosed box, so PMOS placed
inside share it. A ring's inner edge is the given box, and the caller leaves
the clearance to what it encloses (pass_array_ldo_ring uses difftap.3,
0.27 um, around everything but the well).

## Sign-off

`signoff run signoff/primitives.toml` runs both DRC decks, LVS and extraction
on every cell. On the `.ci/run` of the final LDO core all seven cells
were clean in DRC and extraction, and the three pass-array cells matched in
LVS. signoff refuses LVS on a lone ring, because its schematic holds no
device, so that item stands in signoff/pending as a tool row, and
`make device-free` holds each ring's extracted netlist to its schematic
instead: the same port, no device and no other net.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| pass_array_ldo drain current, gate at VSS, drain at 1.164 V | 5.77 mA | 2.96 mA | 8.35 mA | `signoff run signoff/primitives.toml`, extracted |

The row asks for 2.5 mA (the 2 mA load with 25 % margin) with the gate at
VSS. It is only an upper bound on what the array gives in the LDO, where the
driver's floor sits above VSS.

| Cell | Area (um2) |
|---|---|
| pass_array_small | 10.17 |
| pass_array_ldo | 32.83 |
| pass_array_ldo_ring | 53.16 |
| guard_ring_nwell_small | 26.83 |
| guard_ring_nwell_large | 279.15 |
| guard_ring_ptap_small | 25.71 |
| guard_ring_ptap_large | 275.38 |

The areas are signoff's figures from the same run.
