# one ngspice run a job, one folder a run; the Makefile's liberty target calls this with -j
CHAR := $(PYTHON) char/characterise.py
NETLISTS := $(BUILD)/char/netlists
WORK := $(BUILD)/char/runs
SOURCES := --lef-dir $(BUILD)/cells --netlists $(NETLISTS)
CHAR_CODE := $(wildcard char/*.py) char/cells.toml char/.spiceinit

CORNER_NAMES := $(shell $(CHAR) corners $(CORNERS))
RUNS := $(shell $(CHAR) jobs --corners $(CORNERS) --cells "$(CELLS)" $(SOURCES))
ifeq ($(CORNER_NAMES),)
$(error no corners to characterise from CORNERS=$(CORNERS))
endif
ifeq ($(RUNS),)
$(error the characteriser listed no runs for $(CELLS))
endif

LIBS := $(foreach corner,$(CORNER_NAMES),$(BUILD)/lib/avrow_$(corner).lib)

all: $(LIBS)

.SECONDEXPANSION:
$(WORK)/%/result.json: $(NETLISTS)/$$(word 2,$$(subst /, ,$$*)).spice $(CHAR_CODE)
	$(CHAR) run $* $(SOURCES) --work $(WORK)

define corner_rule
$(BUILD)/lib/avrow_$(1).lib: $(addprefix $(WORK)/,$(addsuffix /result.json,$(filter $(1)/%,$(RUNS)))) $(addprefix $(BUILD)/cells/,$(addsuffix .lef,$(CELLS)))
	$(CHAR) liberty --corner $(1) --cells "$(CELLS)" $(SOURCES) --work $(WORK) -o $$@
endef
$(foreach corner,$(CORNER_NAMES),$(eval $(call corner_rule,$(corner))))

.PHONY: all
