CELLS := av_tap av_tiehi av_tielo
BUILD := build
export CARGO_HOME ?= $(CURDIR)/$(BUILD)/cargo
PYTHON ?= python3
AVROW := target/release/avrow

.PHONY: all avrow cells lef tech test cargo-test pytest tapcheck bench signoff clean

all: cells

avrow:
	cargo build --release --locked

$(AVROW): avrow

cells: avrow
	$(AVROW) cell tap -o $(BUILD)/cells
	$(AVROW) cell tiehi -o $(BUILD)/cells --report $(BUILD)/cells/av_tiehi.access
	$(AVROW) cell tielo -o $(BUILD)/cells --report $(BUILD)/cells/av_tielo.access

# committed LEF follows the built one; signoff's rebuilt check compares the two
lef: cells
	cp $(addprefix $(BUILD)/cells/,$(addsuffix .lef,$(CELLS))) lef/

tech: avrow
	$(AVROW) tech -o tech/sg13g2.toml

test: cargo-test pytest tapcheck

cargo-test:
	cargo test --release --locked

pytest:
	$(PYTHON) -m pytest -q tests

tapcheck: cells
	$(PYTHON) checks/tap_check.py --gds $(BUILD)/cells/av_tap.gds --cdl cells/av_tap/av_tap.cdl --cell av_tap --run-dir $(BUILD)/tapcheck

bench: avrow
	cargo bench --locked --bench draw

signoff: cells
	signoff run signoff/avrow.toml

clean:
	rm -rf $(BUILD)/cells $(BUILD)/tapcheck $(BUILD)/signoff target
