CELLS := av_tap av_tiehi av_tielo av_decap_12 av_spare_x2n2
BUILD := build
# crates fetched from crates.io on the first build go under build/, not under HOME
export CARGO_HOME ?= $(CURDIR)/$(BUILD)/cargo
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

.PHONY: all avrow cells lef tech test cargo-test unittest tapcheck accesscheck bench signoff clean

all: cells

avrow:
	cargo build --release --locked

$(AVROW): avrow

cells: avrow
	$(AVROW) cell tap -o $(BUILD)/cells --report $(BUILD)/cells/av_tap.access
	$(AVROW) cell tiehi -o $(BUILD)/cells --report $(BUILD)/cells/av_tiehi.access
	$(AVROW) cell tielo -o $(BUILD)/cells --report $(BUILD)/cells/av_tielo.access
	$(AVROW) cell decap --sites 12 -o $(BUILD)/cells --report $(BUILD)/cells/av_decap_12.access
	$(AVROW) cell spare -o $(BUILD)/cells --report $(BUILD)/cells/av_spare_x2n2.access

# committed LEF follows the built one; signoff's rebuilt check compares the two
lef: cells
	cp $(addprefix $(BUILD)/cells/,$(addsuffix .lef,$(CELLS))) lef/

tech: avrow
	$(AVROW) tech -o tech/sg13g2.toml

test: cargo-test unittest tapcheck accesscheck

cargo-test:
	cargo test --release --locked

# the Python tests use only the standard library's unittest and the kit's klayout module
unittest:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

tapcheck: cells
	$(PYTHON) checks/tap_check.py --gds $(BUILD)/cells/av_tap.gds --cdl cells/av_tap/av_tap.cdl --cell av_tap --run-dir $(BUILD)/tapcheck

accesscheck: cells
	$(PYTHON) checks/access_check.py --tech tech/sg13g2.toml $(addprefix $(BUILD)/cells/,$(addsuffix .access,$(CELLS)))

bench: avrow
	cargo bench --locked --bench draw

signoff: cells
	signoff run signoff/avrow.toml

clean:
	rm -rf $(BUILD)/cells $(BUILD)/tapcheck $(BUILD)/signoff target
