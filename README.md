# sickle-probe

sickle-probe is a Python library of layout primitives for the SKY130 1.8 V
devices. Every device is drawn by our own generators, which emit Magic Tcl; no
kit cell or kit generator is used. The library is proved by one block drawn
only from it: a capless 1.2 V LDO that carries the noninvasive internal-voltage
probe of "Noninvasive Voltage Measurement Through an On-chip Test Structure",
with Python that turns the test pin's decay back into node voltages.

The specification is signoff/ldo.limits.toml and signoff/primitives.limits.toml,
copied unchanged from the project's lock. What is not met or not built yet is
listed in signoff/pending.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | benches, on the kit's libs.tech/combined/sky130.lib.spice |
| xschem | schematics and testbenches, netlisted in batch with the kit's xschemrc |
| Magic | writes .mag and .gds from the generators' Tcl; the kit's full DRC rules |
| netgen | LVS |
| KLayout | the kit's DRC deck |
| signoff | the sign-off: DRC, LVS, extraction and the specification table |
| Python 3.11 | the generators and the tests (pytest) |

The kit is found through PDK_ROOT (and PDK, default sky130A).

Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything which failed is listed in signoff/pending.

## Commands

```
make        # netlists every schematic, builds every layout, reduces ldo_core's extraction, runs signoff on the LDO
make test   # pytest, then signoff on signoff/primitives.toml and signoff/ldo.toml
```

The probe's decays are turned back into node voltages by

```
sickle-probe reconstruct DECAY.csv --mon-n F --mon-p F --mon-vt F --mon-vs F --vin V --pin-pf C [--plot PNG]
```

which reads a tester's CSV files (reconstruction note, Reconstruction as
built); for the pass gate, `--m1p-decay F --mon-pl F` add its decay through the
low-range branch, and `--blank-us T` leaves out the samples of the first T
microseconds after P rises (1 us on the running LDO). `--plot` needs
matplotlib, which the `test` and `plot` extras install.

Each decay file must hold TP sampled at most 5 ns apart and not filtered, from
P's rise until TP has fallen 30 mV (counted after the blanking time on the
running LDO) or until 25 us have passed. A record that runs past the 30 mV
fall reads the node low, and the command gives no warning.

After editing a source in design/ or benches/, `make schematics` redraws the
xschem views; pytest fails while they differ.

`make test` runs each signoff configuration once and prints how long it took.
CI runs `.ci/run`, which installs what it uses, runs `make test` and prints
signoff/pending.

## Layout

| Path | Contents |
|---|---|
| sickle_probe/ | rules, Magic Tcl emitter, finger-row drawer, one module per primitive, the routing and assembly modules, the LDO core's floorplan (ldo_core_layout.py), and the probe's reconstruction (reconstruct.py) |
| design/ | SPICE source of ldo_core |
| xschem/ | schematics of every cell; ldo, the probe, its sub-blocks and the probe_sweep, probe_ldo and invisibility testbenches are xschem drawings with no generator; ldo_core's and the other testbenches' are drawn from design/ and benches/ by tools/spice2sch.py, the matched cells' by tools/draw_matched_sch.py, the dividers' by tools/divider_sch.py, and the library cells' symbols by tools/cell_symbols.py |
| benches/ | testbench sources (the LDO's, and the library's drive, offset and ratio benches) and the post-processing scripts (measure.py, probe_sweep.py for the probe's decays in probe_sweep and probe_ldo, invisibility.py) |
| studies/ | design runs behind the notes in doc/, each with its run script |
| signoff/ | sign-off configurations, locked limits and the open items |
| tests/ | pytest, with our own inputs in tests/cases/ and the planted faults' patches in tests/faults/ |
| doc/ | design notes, run times, and the layout note with its picture (doc/img/ldo_core.png, written by tools/layout_png.py with `make picture`) |

Build output goes under build/ and is never committed.
