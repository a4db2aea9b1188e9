CELLS := av_tap av_tiehi av_tielo av_decap_6 av_decap_12 av_decap_24 av_antenna_2 av_spare_x2n2
DECAPS := av_decap_6 av_decap_12 av_decap_24
BUILD := build
# crates fetched from crates.io on the first build go under build/, not under HOME
export CARGO_HOME ?= $(abspath $(BUILD)/cargo)
# rustup looks for its toolchains in $HOME/.rustup; with an empty HOME it finds none and asks
# for a download, so the folder beside the cargo that PATH gives (rustup installs the two
# side by side) is used when HOME has none
ifeq ($(origin RUSTUP_HOME),undefined)
RUSTUP_HOME := $(firstword $(wildcard $(HOME)/.rustup/toolchains) $(wildcard $(dir $(realpath $(shell command -v cargo)))../../.rustup/toolchains))
RUSTUP_HOME := $(abspath $(patsubst %/toolchains,%,$(RUSTUP_HOME)))
ifneq ($(RUSTUP_HOME),)
export RUSTUP_HOME
endif
endif
PYTHON ?= python3
AVROW := target/release/avrow

# make lib's corners, the three 1.2 V ones unless CORNERS names others; make (and make liberty)
# characterises all six into build/lib, where signoff's rebuilt check compares every committed file
CORNERS ?= typ,slow,fast
CORNERS_1P5V := typ_1p50V_25C,slow_1p35V_125C,fast_1p65V_m40C
ALL_CORNERS := typ,slow,fast,$(CORNERS_1P5V)
LIBERTY_CORNERS ?= $(ALL_CORNERS)
JOBS ?= $(shell nproc)

.PHONY: all avrow cells lef liberty cornercheck lib corners datasheets tech test lint cargo-test unittest tapcheck accesscheck antennacheck tielevel sdfcheck bench signoff stretchcheck benchtable block-synth block sta twin twintable gcd access blocklvs tiehigh decapfreq pcelltest twinfill clean

all: cells liberty

avrow:
	cargo build --release --locked

$(AVROW): avrow

cells: avrow
	$(AVROW) cell tap -o $(BUILD)/cells --report $(BUILD)/cells/av_tap.access
	$(AVROW) cell tiehi -o $(BUILD)/cells --report $(BUILD)/cells/av_tiehi.access
	$(AVROW) cell tielo -o $(BUILD)/cells --report $(BUILD)/cells/av_tielo.access
	for sites in 6 12 24; do \
	  $(AVROW) cell decap --sites $$sites -o $(BUILD)/cells --report $(BUILD)/cells/av_decap_$$sites.access || exit 1; \
	done
	$(AVROW) cell antenna -o $(BUILD)/cells --report $(BUILD)/cells/av_antenna_2.access
	$(AVROW) cell spare -o $(BUILD)/cells --report $(BUILD)/cells/av_spare_x2n2.access

# committed LEF follows the built one; signoff's rebuilt check compares the two
lef: cells
	cp $(addprefix $(BUILD)/cells/,$(addsuffix .lef,$(CELLS))) lef/

# characterised on the netlists that signoff extracts, into build/lib; lib/ holds the committed copies
liberty: cornercheck cells
	$(PYTHON) char/characterise.py extract --cells "$(CELLS)" --netlists $(BUILD)/char/netlists --log $(BUILD)/char/extract -j $(JOBS)
	$(MAKE) -f char/char.mk -j $(JOBS) CORNERS=$(LIBERTY_CORNERS) CELLS="$(CELLS)" BUILD=$(BUILD) PYTHON=$(PYTHON)

# an unknown corner stops the build before anything is drawn, with the six corners listed
cornercheck:
	@$(PYTHON) char/characterise.py corners $(LIBERTY_CORNERS) > /dev/null

# the committed Liberty of the corners in CORNERS, characterised for this target alone
lib: LIBERTY_CORNERS = $(CORNERS)
lib: liberty
	for corner in $$($(PYTHON) char/characterise.py corners $(CORNERS)); do cp $(BUILD)/lib/avrow_$$corner.lib lib/ || exit 1; done
	$(PYTHON) char/specify.py --lib lib/avrow_typ_1p20V_25C.lib --cell av_spare_x2n2 --verilog cells/av_spare_x2n2/av_spare_x2n2.v

# the three 1.5 V corners, which signoff/avrow.toml gives as corners of its own
corners:
	$(MAKE) --no-print-directory lib CORNERS=$(CORNERS_1P5V)

# from the committed Liberty and the spec values of the last signoff run (make signoff)
LIB_FILES = $(foreach corner,$(shell $(PYTHON) char/characterise.py corners $(ALL_CORNERS)),lib/avrow_$(corner).lib)
SPEC_VALUES := $(BUILD)/signoff/avrow/spec/values.csv
datasheets:
	@test -f $(SPEC_VALUES) || { echo "datasheets: $(SPEC_VALUES) is missing; run make signoff first" >&2; exit 1; }
	for cell in $(CELLS); do \
	  $(PYTHON) char/datasheet.py --cell $$cell --lib $(LIB_FILES) --values $(SPEC_VALUES) --spec $(dir $(SPEC_VALUES)) \
	    --run "\`make lib\` and \`make corners\` (commit $$(git log -1 --format='%h of %cs' -- lib))" --bench-run "\`signoff run signoff/avrow.toml\` ($$(date -r $(SPEC_VALUES) +%F))" \
	    -o datasheets/$$cell.md || exit 1; \
	done

tech: avrow
	$(AVROW) tech -o tech/sg13g2.toml

test: lint cargo-test unittest tapcheck accesscheck antennacheck tielevel sdfcheck decapfreq tiehigh pcelltest

lint:
	cargo fmt --check
	cargo clippy --release --locked --all-targets -- -D warnings

cargo-test:
	cargo test --release --locked

# the Python tests use only the standard library's unittest and the kit's klayout module, and
# the bench tests simulate the layouts in build/cells
unittest: cells
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# the labelled form, in which the kit's deck extracts ntap1 and ptap1; the library's av_tap has
# no recognition, and make blocklvs runs the deck on it in the routed block
tapcheck: avrow
	$(AVROW) cell tap --labelled -o $(BUILD)/tapcheck/cell
	$(PYTHON) checks/tap_check.py --gds $(BUILD)/tapcheck/cell/av_tap_labelled.gds --cdl cells/av_tap/av_tap_labelled.cdl \
	  --cell av_tap_labelled --run-dir $(BUILD)/tapcheck

accesscheck: cells
	$(PYTHON) checks/access_check.py --tech tech/sg13g2.toml --lef $(BUILD)/cells $(addprefix $(BUILD)/cells/,$(addsuffix .access,$(CELLS)))

# antenna areas in the LEF against the schematic's gates and the extracted drain and source areas
antennacheck: cells
	signoff extract signoff/avrow.toml $(CELLS) --to $(BUILD)/antenna --out $(BUILD)/antenna/extract
	$(PYTHON) checks/antenna_check.py --lef '$(BUILD)/cells/{cell}.lef' --schematic 'cells/{cell}/{cell}.cdl' \
	  --extracted '$(BUILD)/antenna/{cell}.spice' $(CELLS)

# signoff's logic check cannot judge a constant output of a cell with inputs, so the spare's
# L_LO is held at every input state here, on the netlist extracted from its layout, at all six corners
TIE_CORNERS = $(shell $(PYTHON) char/characterise.py corners $(ALL_CORNERS))
tielevel: cells
	signoff extract signoff/avrow.toml av_spare_x2n2 --to $(BUILD)/tielevel --out $(BUILD)/tielevel/extract
	for corner in $(TIE_CORNERS); do \
	  $(PYTHON) checks/tie_level.py --netlist $(BUILD)/tielevel/av_spare_x2n2.spice --cell av_spare_x2n2 \
	    --ports "A B C D X Y L_LO VDD VSS" --inputs "A B C D" --pin L_LO --level 0 \
	    --corner $$corner --run-dir $(BUILD)/tielevel/$$corner || exit 1; \
	done

# the spare's model annotated in Icarus with OpenSTA's SDF at the slow corner, each edge timed
sdfcheck:
	$(PYTHON) checks/sdf_check.py --lib lib/avrow_slow_1p08V_125C.lib --verilog cells/av_spare_x2n2/av_spare_x2n2.v \
	  --cell av_spare_x2n2 --run-dir $(BUILD)/sdfcheck

# each decap and sg13g2_decap_8 at 1 MHz and 1 GHz, typical corner, with every channel cut into
# 8 segments and in the kit's RF mode, on the netlists that signoff extracts
decapfreq: cells
	signoff extract signoff/avrow.toml $(DECAPS) sg13g2_decap_8 --to $(BUILD)/decapfreq/netlists --out $(BUILD)/decapfreq/extract
	$(PYTHON) checks/decap_freq.py --netlists $(BUILD)/decapfreq/netlists --cells "$(DECAPS) sg13g2_decap_8" --kit sg13g2_decap_8 \
	  --pending signoff/pending --run-dir $(BUILD)/decapfreq/runs -j $(JOBS)

bench: avrow
	cargo bench --locked --bench draw

signoff: block
	signoff run signoff/avrow.toml
	$(MAKE) --no-print-directory stretchcheck benchtable
	signoff run signoff/dds.toml

# signoff prints the stretch rows and gates none, so a missed one must stand in signoff/pending
# with the value and corner of the last library run
stretchcheck:
	$(PYTHON) checks/stretch_rows.py --report build/signoff/avrow/report.json --limits signoff/avrow.limits.toml \
	  --pending signoff/pending

# the benches' figures beside the kit's at all six corners, from the runs of the library's last
# signoff run; fails when the README's table is not the one made here
benchtable:
	$(PYTHON) benches/bench_table.py --spec $(BUILD)/signoff/avrow/spec \
	  --corners "$$($(PYTHON) char/characterise.py corners $(ALL_CORNERS))" \
	  --out $(BUILD)/bench/bench_table.md --check README.md

# DDS block through the OpenROAD flow scripts, outputs under build/dds
DDS_FLOW = -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/dds/flow/config.mk WORK_HOME=$(abspath $(BUILD)/dds) \
  AVROW_GDS_DIR=$(abspath $(BUILD)/cells)

# one run at a time writes $(BUILD)/dds. block and block-synth run their steps under a kernel
# lock on $(BUILD)/dds.lock, which a second run finds taken and then stops at once, naming the
# holder. Every process of the run keeps the lock until it ends, and block's own call of
# block-synth shares it.
DDS_LOCK = $(PYTHON) checks/block_lock.py $(BUILD)/dds.lock
DDS_COPIES = $(addprefix $(BUILD)/dds/,synth.v synth.odb 6_final.odb 6_final.gds 6_final.v 6_final.spef)
FLOW_HOME_CHECK = test -n "$(FLOW_HOME)" || { echo "$(1): FLOW_HOME is not set" >&2; exit 1; }; \
  grep -qs '^clean_synth:' "$(FLOW_HOME)/Makefile" || \
  { echo "$(1): FLOW_HOME ($(FLOW_HOME)) holds no Makefile of the OpenROAD flow scripts (one with a clean_synth target)" >&2; exit 1; }
.PHONY: block-synth-steps block-steps

# the flow remakes synthesis only when the RTL, Liberty or clock period change, and would keep
# the old netlist after a change to config.mk alone, so synthesis is cleared first, and every
# copy under build/dds goes with it so that no routed block outlives its netlist. The flow runs
# yosys at -v 3, which keeps slang's messages out of its numbered logs, so a full log is written
# beside them for checks/synth_log.py to print the failing lines from. The cells are drawn
# first, because flow/avrow.mk stops the flow when their GDS are missing.
DDS_LOGS = $(BUILD)/dds/logs/ihp-sg13g2/dds/base
block-synth:
	@$(DDS_LOCK) --name block-synth -- $(MAKE) --no-print-directory block-synth-steps

block-synth-steps:
	@$(DDS_LOCK) --name $@ --held
	rm -f $(DDS_COPIES)
	@$(call FLOW_HOME_CHECK,block-synth)
	$(MAKE) --no-print-directory cells
	$(MAKE) $(DDS_FLOW) clean_synth
	$(MAKE) $(DDS_FLOW) YOSYS_FLAGS='-v 3 -l $(abspath $(DDS_LOGS))/1_yosys_full.log' synth || \
	  { $(PYTHON) checks/synth_log.py $(DDS_LOGS) --relative-to $(FLOW_HOME); exit 1; }
	cp $(BUILD)/dds/results/ihp-sg13g2/dds/base/1_synth.odb $(BUILD)/dds/synth.odb.part
	cp $(BUILD)/dds/results/ihp-sg13g2/dds/base/1_2_yosys.v $(BUILD)/dds/synth.v.part
	mv $(BUILD)/dds/synth.odb.part $(BUILD)/dds/synth.odb
	mv $(BUILD)/dds/synth.v.part $(BUILD)/dds/synth.v

# the rest of the flow to the routed, filled and streamed block, after the cells and synthesis
# afresh; every later stage is cleared first for the same reason as synthesis. The flow writes
# KLayout's technology file, which lists the LEF that streaming reads, only when it is missing,
# so a master added to ADDITIONAL_LEFS would be streamed without its LEF and its flipped
# instances one row off; the file is removed to be written again. The copies under
# build/dds go before any step, and each comes back whole at the end only, so that a failed or
# stopped run leaves none of them behind.
DDS_RESULTS = $(BUILD)/dds/results/ihp-sg13g2/dds/base
block:
	@$(DDS_LOCK) --name block -- $(MAKE) --no-print-directory block-steps

block-steps:
	@$(DDS_LOCK) --name $@ --held
	rm -f $(DDS_COPIES)
	@$(call FLOW_HOME_CHECK,block)
	$(MAKE) --no-print-directory block-synth
	$(MAKE) $(DDS_FLOW) clean_floorplan clean_place clean_cts clean_route clean_finish
	rm -f $(BUILD)/dds/objects/ihp-sg13g2/dds/base/klayout.lyt
	$(MAKE) $(DDS_FLOW) finish
	for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do \
	  cp $(DDS_RESULTS)/$$file $(BUILD)/dds/$$file.part && mv $(BUILD)/dds/$$file.part $(BUILD)/dds/$$file || exit 1; \
	done

# the same block on the kit's cells alone (block/dds/flow/twin.mk), outputs under build/dds-twin.
# It runs under a lock of its own, clears every stage and the KLayout technology file as block
# does, and copies synth.v and the final views back whole at the end only. TWIN and TWIN_CONFIG
# name another folder and configuration, as make twinfill does.
TWIN = $(BUILD)/dds-twin
TWIN_CONFIG = twin.mk
TWIN_FLOW = -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/dds/flow/$(TWIN_CONFIG) WORK_HOME=$(abspath $(TWIN))
TWIN_LOCK = $(PYTHON) checks/block_lock.py $(TWIN).lock --under "make twin"
TWIN_RESULTS = $(TWIN)/results/ihp-sg13g2/dds/base
TWIN_COPIES = $(addprefix $(TWIN)/,synth.v 6_final.odb 6_final.gds 6_final.v 6_final.spef)
.PHONY: twin-steps
twin:
	@$(TWIN_LOCK) --name twin -- $(MAKE) --no-print-directory twin-steps

twin-steps:
	@$(TWIN_LOCK) --name $@ --held
	rm -f $(TWIN_COPIES)
	@$(call FLOW_HOME_CHECK,twin)
	$(MAKE) $(TWIN_FLOW) clean_synth clean_floorplan clean_place clean_cts clean_route clean_finish
	rm -f $(TWIN)/objects/ihp-sg13g2/dds/base/klayout.lyt
	$(MAKE) $(TWIN_FLOW) finish
	cp $(TWIN_RESULTS)/1_2_yosys.v $(TWIN)/synth.v.part && mv $(TWIN)/synth.v.part $(TWIN)/synth.v
	for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do \
	  cp $(TWIN_RESULTS)/$$file $(TWIN)/$$file.part && mv $(TWIN)/$$file.part $(TWIN)/$$file || exit 1; \
	done

# the twin with the platform's own fill (block/dds/flow/twin_platform_fill.mk), built by make twin
# into build/dds-twin-fill, then the kit's DRC deck on its GDS. The deck's count by rule is what the
# block's README reports; the target fails when the deck finds any marker.
TWINFILL = $(BUILD)/dds-twin-fill
twinfill:
	$(MAKE) --no-print-directory twin TWIN=$(TWINFILL) TWIN_CONFIG=twin_platform_fill.mk
	$(PYTHON) checks/block_drc.py --gds $(TWINFILL)/6_final.gds --top dds --run-dir $(TWINFILL)/drc --jobs $(JOBS)

# the block beside its twin from one run, each decap's capacitance from the library's bench on its
# extracted layout; the README's table must match the fresh one, and the block's own figures
# signoff's of the same build
TWIN_SIGNOFF ?= $(BUILD)/signoff/dds/report.json
twintable:
	signoff extract signoff/avrow.toml $(DECAPS) sg13g2_decap_8 sg13g2_decap_4 --to $(BUILD)/twin/netlists \
	  --out $(BUILD)/twin/extract
	$(PYTHON) block/dds/flow/twin_table.py --block $(BUILD)/dds --twin $(TWIN) --netlists $(BUILD)/twin/netlists \
	  --sdc block/dds/flow/dds.sdc --run-dir $(BUILD)/twin/runs --out $(BUILD)/twin/twin.md \
	  --check block/dds/README.md --signoff $(TWIN_SIGNOFF)

# The flow's own gcd design with flow/avrow.mk as its one avrow line (block/gcd/config.mk), outputs
# under build/gcd, run and copied back as block is, under a lock of its own. The router must end
# with no violation, and the routed block must pass the kit's DRC deck, the pin-access check and
# the kit's LVS deck. Its timing is the flow's own and is not judged.
GCD = $(BUILD)/gcd
GCD_FLOW = -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/gcd/config.mk WORK_HOME=$(abspath $(GCD)) \
  AVROW_GDS_DIR=$(abspath $(BUILD)/cells)
GCD_LOCK = $(PYTHON) checks/block_lock.py $(BUILD)/gcd.lock --under "make gcd"
GCD_RESULTS = $(GCD)/results/ihp-sg13g2/gcd/base
GCD_COPIES = $(addprefix $(GCD)/,6_final.odb 6_final.gds 6_final.v)
.PHONY: gcd-steps gcdchecks
gcd:
	@$(GCD_LOCK) --name gcd -- $(MAKE) --no-print-directory gcd-steps

gcd-steps:
	@$(GCD_LOCK) --name $@ --held
	rm -f $(GCD_COPIES)
	@$(call FLOW_HOME_CHECK,gcd)
	$(MAKE) --no-print-directory cells
	$(MAKE) $(GCD_FLOW) clean_synth clean_floorplan clean_place clean_cts clean_route clean_finish
	rm -f $(GCD)/objects/ihp-sg13g2/gcd/base/klayout.lyt
	$(MAKE) $(GCD_FLOW) finish
	for file in 6_final.odb 6_final.gds 6_final.v; do \
	  cp $(GCD_RESULTS)/$$file $(GCD)/$$file.part && mv $(GCD)/$$file.part $(GCD)/$$file || exit 1; \
	done
	$(MAKE) --no-print-directory gcdchecks

gcdchecks:
	$(PYTHON) checks/route_metrics.py $(GCD)/logs/ihp-sg13g2/gcd/base/5_2_route.json
	$(PYTHON) checks/block_drc.py --gds $(GCD)/6_final.gds --top gcd --run-dir $(GCD)/drc --jobs $(JOBS)
	$(PYTHON) checks/block_access.py --odb $(GCD)/6_final.odb --pending signoff/pending --masters "$(CELLS)" \
	  --run-dir $(GCD)/access --out $(GCD)/access/access.txt
	$(PYTHON) checks/block_lvs.py --odb $(GCD)/6_final.odb --gds $(GCD)/6_final.gds --top gcd \
	  $(foreach cell,$(CELLS),--cdl cells/$(cell)/$(cell).cdl) --run-dir $(GCD)/lvs

# on-grid access points of every avrow signal pin in the routed block, and a count of every drawn
# avrow master there; block/dds/access.txt is a copy of the report
access:
	$(PYTHON) checks/block_access.py --odb $(BUILD)/dds/6_final.odb --pending signoff/pending --masters "$(CELLS)" \
	  --run-dir $(BUILD)/access --out $(BUILD)/access/access.txt

# the kit's LVS deck on the routed block, its ports labelled from the database in a copy of the
# GDS; signoff's LVS reads the tap devices as wires and cannot judge how the deck sees av_tap
blocklvs:
	$(PYTHON) checks/block_lvs.py --odb $(BUILD)/dds/6_final.odb --gds $(BUILD)/dds/6_final.gds \
	  $(foreach cell,$(CELLS),--cdl cells/$(cell)/$(cell).cdl) --run-dir $(BUILD)/blocklvs

# the routed block's worst slack at the slow corner in OpenSTA, the shortest period that closes
# and the clock target, that period plus at least 50 ps rounded up to 10 ps
sta:
	$(PYTHON) block/dds/flow/clock_target.py --odb $(BUILD)/dds/6_final.odb --spef $(BUILD)/dds/6_final.spef \
	  --sdc block/dds/flow/dds.sdc --corner slow_1p08V_125C --extra-lib lib/avrow_slow_1p08V_125C.lib \
	  --run-dir $(BUILD)/sta --target

tiehigh: block-synth
	$(PYTHON) checks/cell_count.py $(BUILD)/dds/synth.v --require av_tiehi

# the KLayout PCell library (pcell/avrow_lib.py) in KLayout's batch mode, each PCell against the
# command line's GDS of the same cell, outputs under build/pcell
pcelltest: avrow
	$(PYTHON) tests/pcell/run.py --build $(BUILD)/pcell

clean:
	rm -rf $(BUILD)/cells $(BUILD)/char $(BUILD)/lib $(BUILD)/tapcheck $(BUILD)/antenna $(BUILD)/blocklvs $(BUILD)/tielevel $(BUILD)/sdfcheck $(BUILD)/decapfreq $(BUILD)/tests $(BUILD)/signoff $(BUILD)/dds $(BUILD)/dds-twin $(BUILD)/dds-twin-fill $(BUILD)/twin-tests $(BUILD)/access $(BUILD)/sta $(BUILD)/twin $(BUILD)/gcd $(BUILD)/pcell target
