PYTHON ?= python3
PDK ?= sky130A
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds $(PDK))
endif
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/schematic/%.spice,$(SCHEMATICS))
BENCH_SCHEMATICS := $(wildcard xschem/benches/*.sch)
BENCH_NETLISTS := $(patsubst xschem/benches/%.sch,build/benches/%.spice,$(BENCH_SCHEMATICS))
DESIGN_SOURCES := $(wildcard design/*.spice)
BENCH_SOURCES := $(wildcard benches/*.spice)
XSCHEM_SYMBOLS := append XSCHEM_LIBRARY_PATH :$(abspath xschem)
SIGNOFF_CONFIGS := signoff/primitives.toml signoff/ldo.toml
DEVICE_FREE := guard_ring_nwell_small guard_ring_nwell_large guard_ring_ptap_small guard_ring_ptap_large
RING_CHECKS := guard_ring_nwell_small:nwell_ring guard_ring_nwell_large:nwell_ring \
  guard_ring_ptap_small:ptap_ring guard_ring_ptap_large:ptap_ring \
  pass_array_ldo_ring:nwell_ring divider_feedback:ptap_ring divider_small:ptap_ring \
  ldo_core:ptap_ring ldo_core:nwell_ring ldo_core:XRG/ptap_ring ldo_core:XPASS/nwell_ring ldo_core:XDIV/ptap_ring \
  transmission_gate_mux:vss_ptap_ring transmission_gate_mux:well_nwell_ring \
  transmission_gate_small:vss_ptap_ring transmission_gate_small:well_nwell_ring \
  inverter_decode:vss_ptap_ring inverter_decode:vdd_nwell_ring \
  inverter_large:vss_ptap_ring inverter_large:vdd_nwell_ring \
  sense_cell_probe:vss_ptap_ring sense_cell_probe:vin_nwell_ring \
  sense_cell_small:vss_ptap_ring sense_cell_small:vin_nwell_ring \
  low_range_branch:vss_ptap_ring low_range_branch:vin_nwell_ring low_range_branch:s_nwell_ring

.PHONY: all schematics netlists layouts extracted picture signoff device-free rings test pytest lock clean

all: netlists layouts extracted
	signoff run signoff/ldo.toml

# SCHEMATICS
# The LDO's schematics are drawn from design/ and benches/ and committed. The
# pytest run fails when they no longer match those sources.
schematics:
	$(PYTHON) tools/spice2sch.py subckt --folder xschem $(DESIGN_SOURCES)
	$(PYTHON) tools/spice2sch.py bench --folder xschem/benches --symbols xschem $(BENCH_SOURCES)

# xschem wants a $HOME/.xschem folder, and runs started together need undo in memory.
build/schematic/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; $(XSCHEM_SYMBOLS); set lvs_netlist 1; set top_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# Benches netlist as top-level decks, with the subcircuits that they use after them.
build/benches/%.spice: xschem/benches/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; $(XSCHEM_SYMBOLS)' \
	  -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }
	@grep -q '^\.end$$' $@ || { echo "xschem wrote no .end into $@"; rm -f $@; exit 1; }

# xschem writes every subcircuit below the top into the netlist, so ldo's holds ldo_core too.
build/schematic/ldo.spice: xschem/ldo_core.sch xschem/ldo_core.sym
build/schematic/probe.spice: $(foreach cell,inverter_decode transmission_gate_mux sense_cell_probe low_range_branch,xschem/$(cell).sch xschem/$(cell).sym)

netlists: $(NETLISTS) $(BENCH_NETLISTS)

# LAYOUTS
layouts:
	$(PYTHON) -m sickle_probe layout --build build

# REDUCED EXTRACTION
# Magic's network of ldo_core is mostly the supply rings' tap strips. The
# reduced netlist keeps every other net whole. Where ldo_core's extracted key
# names a netlist, signoff extract hands that back, so Magic's own is asked
# for with the key emptied.
extracted: netlists layouts
	signoff extract -D core_netlist= --to build/extracted/magic signoff/ldo.toml ldo_core
	$(PYTHON) -m sickle_probe.reduce build/extracted/magic/ldo_core.spice build/extracted/ldo_core_reduced.spice \
	  --supply VIN --supply VSS --path VOUT --drop 0.1

# PICTURE
# A view of the built core for the layout note, written by KLayout in batch.
picture: layouts
	$(PYTHON_EXE) tools/layout_png.py build/gds/ldo_core.gds doc/img/ldo_core.png

# TESTS AND SIGN-OFF
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layouts extracted
	@for config in $(SIGNOFF_CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "$$config took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# signoff refuses a schematic without devices, so the lone guard rings'
# extracted netlists are held to their schematics here.
device-free: netlists layouts
	signoff extract signoff/primitives.toml $(DEVICE_FREE)
	$(PYTHON) -m sickle_probe.device_free $(foreach cell,$(DEVICE_FREE),build/extracted/$(cell).spice build/schematic/$(cell).spice)

# Extraction cannot see a guard ring, so each ring named in RING_CHECKS is
# held to one closed loop of tap, li1 and metal 1 around its devices here.
rings: layouts
	$(PYTHON) -m sickle_probe.ring_check --build build $(RING_CHECKS)

test: pytest signoff device-free rings

# LOCK
# Copies the specification's locked files; the project's own pending list is kept.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
