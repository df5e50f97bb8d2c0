PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

ROW_CELLS := exl_tap_1 exl_fill_1 exl_fill_2 exl_fill_4 exl_fill_8 exl_dicelat_1
BLOCK_CELLS := exl_pcells
CELLS := $(ROW_CELLS) $(BLOCK_CELLS)
DEVICE_CELLS := exl_dicelat_1
KIT_CELLS := sg13g2_dlhq_1 sg13g2_inv_1
LAYOUT_SOURCES := $(wildcard exlatch/*.py exlatch/pcells/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEFS := $(ROW_CELLS:%=build/lef/%.lef) build/lef/exlatch_site.lef

LEF_ARGS_exl_tap_1 := --class welltap
LEF_ARGS_exl_fill_1 := --class spacer
LEF_ARGS_exl_fill_2 := --class spacer
LEF_ARGS_exl_fill_4 := --class spacer
LEF_ARGS_exl_fill_8 := --class spacer

.PHONY: all gds netlists lef extract test signoff update-views clean

all: gds netlists lef build/flow/make_tracks.tcl build/schematic/exl_pcells.sch

gds: $(GDS)
netlists: $(NETLISTS)
lef: $(LEFS)

# LAYOUTS
build/gds/%.gds: cells/%/layout.py $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/$*/layout.py $@

# NETLISTS
.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym exlatch/netlist.py
	$(PYTHON) -m exlatch.netlist $* build/netlist

# GENERATED SCHEMATIC
build/schematic/exl_pcells.sch: cells/exl_pcells/schematic.py cells/exl_pcells/layout.py $(LAYOUT_SOURCES)
	$(PYTHON) cells/exl_pcells/schematic.py $@

# ABSTRACTS
build/lef/exlatch_site.lef: exlatch/template.py exlatch/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m exlatch.lef --site $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.sym exlatch/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m exlatch.lef $< $* $@ $(LEF_ARGS_$*)

# EXTRACTED NETLISTS
extract: $(DEVICE_CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/exlatch.toml
	signoff extract signoff/exlatch.toml $*

# The kit's cells are extracted from the kit's own layouts.
$(KIT_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: signoff/exlatch.toml
	signoff extract signoff/exlatch.toml $*

# BLOCK TRACKS
build/flow/make_tracks.tcl: exlatch/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m exlatch.template --tracks > $@

# COMMITTED VIEWS
update-views: lef build/flow/make_tracks.tcl build/schematic/exl_pcells.sch
	cp build/lef/*.lef lef/
	cp build/flow/make_tracks.tcl flow/make_tracks.tcl
	cp build/schematic/exl_pcells.sch cells/exl_pcells/exl_pcells.sch

test: extract
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run signoff/exlatch.toml

clean:
	rm -rf build
