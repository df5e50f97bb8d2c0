PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

ROW_CELLS := exl_tap_1 exl_fill_1 exl_fill_2 exl_fill_4 exl_fill_8 exl_dicelat_1 exl_inv_1 exl_buf_1 exl_tiehi exl_tielo
BLOCK_CELLS := exl_pcells
# Drawn cells with no Liberty or Verilog view yet, so the platform leaves them out
LAYOUT_CELLS := exl_qnulat_1
CELLS := $(ROW_CELLS) $(LAYOUT_CELLS) $(BLOCK_CELLS)
# Cells whose schematic is written by a script
SCHEMATIC_CELLS := exl_qnulat_1
DEVICE_CELLS := exl_dicelat_1 exl_inv_1 exl_buf_1 exl_tiehi exl_tielo
KIT_CELLS := sg13g2_dlhq_1 sg13g2_inv_1
LAYOUT_SOURCES := $(wildcard exlatch/*.py exlatch/pcells/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEFS := $(ROW_CELLS:%=build/lef/%.lef) $(LAYOUT_CELLS:%=build/lef/%.lef) build/lef/exlatch_site.lef

LEF_ARGS_exl_tap_1 := --class welltap
LEF_ARGS_exl_fill_1 := --class spacer
LEF_ARGS_exl_fill_2 := --class spacer
LEF_ARGS_exl_fill_4 := --class spacer
LEF_ARGS_exl_fill_8 := --class spacer

CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBERTY := $(CORNERS:%=build/lib/exlatch_%.lib)
CHARACTERIZE_SOURCES := $(addprefix exlatch/characterize/,__main__.py abstract.py bench.py combinational.py latch.py liberty.py \
	search.py stimulus.py waves.py) exlatch/ngspice.py exlatch/spice.py
JOBS ?= 1

LIBERTY_TYP := lib/exlatch_typ_1p20V_25C.lib
VERILOG := $(ROW_CELLS:%=build/verilog/%.v)
VERILOG_SOURCES := exlatch/characterize/verilog.py exlatch/characterize/libparse.py

.PHONY: all gds netlists lef liberty verilog extract test signoff update-views update-models clean platform block \
	storage-schematic

all: gds netlists lef verilog build/flow/make_tracks.tcl build/schematic/exl_pcells.sch build/netlist/exl_hitreg.v \
	$(SCHEMATIC_CELLS:%=build/schematic/%.sch) $(SCHEMATIC_CELLS:%=build/netlist/%.spice)

gds: $(GDS)
netlists: $(NETLISTS)
lef: $(LEFS)

# LAYOUTS
build/gds/%.gds: cells/%/layout.py $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) cells/$*/layout.py $@

build/gds/exl_qnulat_1.gds: cells/exl_qnulat_1/schematic.py

# NETLISTS
.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym exlatch/netlist.py
	$(PYTHON) -m exlatch.netlist $* build/netlist

# GENERATED SCHEMATICS
build/schematic/exl_pcells.sch: cells/exl_pcells/schematic.py cells/exl_pcells/layout.py $(LAYOUT_SOURCES)
	$(PYTHON) cells/exl_pcells/schematic.py $@

build/schematic/exl_qnulat_1.sch: cells/exl_qnulat_1/schematic.py exlatch/xschem.py
	$(PYTHON) cells/exl_qnulat_1/schematic.py $@

# ABSTRACTS
build/lef/exlatch_site.lef: exlatch/template.py exlatch/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m exlatch.lef --site $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.sym exlatch/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m exlatch.lef $< $* $@ $(LEF_ARGS_$*)

# LIBERTY
# Each corner runs on JOBS workers, one ngspice thread each.
liberty: $(LIBERTY)

build/lib/exlatch_%.lib: $(DEVICE_CELLS:%=build/extracted/%.spice) $(ROW_CELLS:%=lef/%.lef) \
		signoff/exlatch.toml signoff/exlatch.limits.toml $(CHARACTERIZE_SOURCES)
	$(PYTHON) -m exlatch.characterize signoff/exlatch.toml $* $@ --jobs $(JOBS) --runs build/characterize/$*

# VERILOG MODELS
# The typical corner's Liberty is the source of every model.
verilog: $(VERILOG)

build/verilog/%.v: $(LIBERTY_TYP) $(VERILOG_SOURCES)
	$(PYTHON) -m exlatch.characterize.verilog $(LIBERTY_TYP) build/verilog $*

# EXTRACTED NETLISTS
extract: $(DEVICE_CELLS:%=build/extracted/%.spice) $(LAYOUT_CELLS:%=build/extracted/%.spice) \
	$(KIT_CELLS:%=build/extracted/%.spice) build/extracted/exl_hitreg.spice

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/exlatch.toml
	signoff extract signoff/exlatch.toml $*

# The kit's cells are extracted from the kit's own layouts.
$(KIT_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: signoff/exlatch.toml
	signoff extract signoff/exlatch.toml $*

# BLOCK TRACKS
build/flow/make_tracks.tcl: exlatch/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m exlatch.template --tracks > $@

# PLATFORM
# The platform folder of the flow is assembled here from our views and the kit's technology files.
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
PLATFORM_DIR := $(CURDIR)/build/platform/exlatch
PLATFORM_SOURCES := flow/platform/config.mk flow/platform/pdn.tcl flow/platform/tapcell.tcl flow/make_tracks.tcl

platform: $(PLATFORM_DIR)/config.mk

$(PLATFORM_DIR)/config.mk: $(PLATFORM_SOURCES) $(ROW_CELLS:%=lef/%.lef) lef/exlatch_site.lef $(wildcard lib/*.lib) \
		$(ROW_CELLS:%=build/gds/%.gds)
	rm -rf $(PLATFORM_DIR)
	mkdir -p $(PLATFORM_DIR)/lef $(PLATFORM_DIR)/lib $(PLATFORM_DIR)/gds
	cp $(KIT_TECH_LEF) $(PLATFORM_DIR)/lef/
	cp $(ROW_CELLS:%=lef/%.lef) lef/exlatch_site.lef $(PLATFORM_DIR)/lef/
	cp lib/*.lib $(PLATFORM_DIR)/lib/
	cp $(ROW_CELLS:%=build/gds/%.gds) $(PLATFORM_DIR)/gds/
	cp $(KIT_PLATFORM)/setRC.tcl $(KIT_PLATFORM)/rcx_patterns.rules $(KIT_PLATFORM)/sg13g2.map \
		$(KIT_PLATFORM)/sg13g2.lyp $(PLATFORM_DIR)/
	sed -e 's|<layer-properties_file>.*</layer-properties_file>|<layer-properties_file>$(PLATFORM_DIR)/sg13g2.lyp</layer-properties_file>|' \
		-e 's|<map-file>.*</map-file>|<map-file>$(PLATFORM_DIR)/sg13g2.map</map-file>|' \
		$(KIT_PLATFORM)/sg13g2.lyt > $(PLATFORM_DIR)/exlatch.lyt
	cp flow/platform/pdn.tcl flow/platform/tapcell.tcl flow/make_tracks.tcl $(PLATFORM_DIR)/
	cp flow/platform/config.mk $@

# ROUTED BLOCK
# ORFS runs from its own Makefile with every result under build/block.
# The flow takes 4 cores, or every core of a smaller machine, unless NUM_CORES is given.
NUM_CORES ?= $(shell n=$$(nproc); echo $$((n < 4 ? n : 4)))
OR_SEED ?= 1
BLOCK_HOME := $(CURDIR)/build/block
BLOCK_RESULTS := build/block/results/exlatch/exl_hitreg/base
ORFS = $(MAKE) --no-print-directory -C $(BLOCK_HOME) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/exl_hitreg/config.mk PLATFORM_DIR=$(PLATFORM_DIR) WORK_HOME=$(BLOCK_HOME) \
	NUM_CORES=$(NUM_CORES) OR_SEED=$(OR_SEED)

block: platform $(ROW_CELLS:%=build/netlist/%.spice)
	@mkdir -p $(BLOCK_HOME)
	$(ORFS) finish
	test -f $(BLOCK_RESULTS)/6_final.odb -a -f $(BLOCK_RESULTS)/6_final.gds
	$(MAKE) build/netlist/exl_hitreg.spice

# A clone that has not run the flow yet gets it here, for the block's extraction.
$(BLOCK_RESULTS)/6_final.gds:
	@echo "build/block holds no routed exl_hitreg, so the block flow runs first (make block NUM_CORES=$(NUM_CORES))"
	$(MAKE) block

build/extracted/exl_hitreg.spice: $(BLOCK_RESULTS)/6_final.gds build/netlist/exl_hitreg.spice signoff/exlatch.toml
	signoff extract signoff/exlatch.toml exl_hitreg

# The flow's final netlist is the source, because it holds whatever the flow placed.
build/netlist/exl_hitreg.spice: $(BLOCK_RESULTS)/6_final.v \
		$(ROW_CELLS:%=build/netlist/%.spice) exlatch/blocknetlist.py
	$(PYTHON) -m exlatch.blocknetlist $< $(ROW_CELLS:%=build/netlist/%.spice) -o $@

# BLOCK MODEL
# The hand-written netlist after the models of its cells, so that one file simulates the block.
build/netlist/exl_hitreg.v: flow/exl_hitreg/exl_hitreg.v $(ROW_CELLS:%=verilog/%.v)
	@mkdir -p $(@D)
	cat $(ROW_CELLS:%=verilog/%.v) $< > $@

# STORAGE STUDY
# Every set of up to four storage nets of exl_qnulat_1 (rotation-distinct sets of n0..n19 and every set with
# q_n) and the rotation-distinct sets of the two-C-element core, at both corners, then the charge bisections.
STUDY_JOBS ?= $(shell echo $$(( $$(nproc) > 1 ? $$(nproc) - 1 : 1 )))
STUDY_DIR := build/storage
STUDY_SOURCES := $(addprefix exlatch/upset/,study.py runner.py strike.py qnulat.py) exlatch/ngspice.py

build/study/exl_qnul2c.spice: cells/exl_qnulat_1/twocore.py cells/exl_qnulat_1/schematic.py exlatch/xschem.py
	@mkdir -p $(@D)
	$(PYTHON) cells/exl_qnulat_1/twocore.py $@

# A corner's results file fills as its runs land, so a stamp marks one that is complete.
$(STUDY_DIR)/exl_qnulat_1/%.done: build/netlist/exl_qnulat_1.spice $(STUDY_SOURCES)
	rm -rf $(@D)/$* $(@D)/$*.txt $@
	$(PYTHON) -m exlatch.upset.study $< --cell exl_qnulat_1 --corner $* --sets study --out $(@D) --jobs $(STUDY_JOBS)
	touch $@

$(STUDY_DIR)/exl_qnul2c/%.done: build/study/exl_qnul2c.spice $(STUDY_SOURCES)
	rm -rf $(@D)/$* $(@D)/$*.txt $@
	$(PYTHON) -m exlatch.upset.study $< --cell exl_qnul2c --corner $* --sets rotation --out $(@D) --jobs $(STUDY_JOBS)
	touch $@

$(STUDY_DIR)/charge_exl_qnulat_1.txt: build/netlist/exl_qnulat_1.spice
$(STUDY_DIR)/charge_exl_qnul2c.txt: build/study/exl_qnul2c.spice
$(STUDY_DIR)/charge_%.txt: $(CORNERS:%=$(STUDY_DIR)/$$*/%.done) exlatch/upset/charge.py
	rm -rf $(STUDY_DIR)/$*/charge $@
	for corner in $(CORNERS); do \
		$(PYTHON) -m exlatch.upset.charge $(filter %.spice,$^) $(STUDY_DIR)/$*/$$corner.txt --cell $* \
			--corner $$corner --out $(STUDY_DIR)/$*/charge --jobs $(STUDY_JOBS) || exit 1; \
	done > $@.part
	mv $@.part $@

storage-schematic: $(STUDY_DIR)/charge_exl_qnulat_1.txt $(STUDY_DIR)/charge_exl_qnul2c.txt
	$(PYTHON) -m exlatch.upset.report $(foreach cell,exl_qnulat_1 exl_qnul2c,$(CORNERS:%=$(STUDY_DIR)/$(cell)/%.txt)) \
		> $(STUDY_DIR)/report.md
	cat $^ $(STUDY_DIR)/report.md

# COMMITTED VIEWS
update-views: lef build/flow/make_tracks.tcl build/schematic/exl_pcells.sch $(SCHEMATIC_CELLS:%=build/schematic/%.sch)
	cp build/lef/*.lef lef/
	cp build/flow/make_tracks.tcl flow/make_tracks.tcl
	cp build/schematic/exl_pcells.sch cells/exl_pcells/exl_pcells.sch
	for cell in $(SCHEMATIC_CELLS); do cp build/schematic/$$cell.sch cells/$$cell/$$cell.sch; done

# The Verilog models are written from the committed typical Liberty, so it is copied first.
update-models: $(LIBERTY)
	mkdir -p lib verilog
	cp $(LIBERTY) lib/
	$(MAKE) verilog
	cp $(VERILOG) verilog/

test: extract
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run signoff/exlatch.toml

clean:
	rm -rf build
