# titmouse-cells build and check

export PDK := ihp-sg13g2
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PYTHONPATH := $(CURDIR)/src

CASES := $(wildcard tests/cases/*.yaml)
NAMES := $(basename $(notdir $(CASES)))
SOURCES := $(shell find src/titmouse -name '*.py')
VIEWS = build/gds/$(1).gds build/spice/$(1).spice build/lef/$(1).lef build/sym/$(1).sym

.PHONY: all check clean

all: $(foreach name,$(NAMES),$(call VIEWS,$(name)))

build/gds/%.gds build/spice/%.spice build/lef/%.lef build/sym/%.sym &: tests/cases/%.yaml $(SOURCES)
	$(PYTHON) -m titmouse build $<

# run every stage, then print the open items last
check: all
	@status=0; \
	$(PYTHON) -m pytest || status=1; \
	signoff run signoff/primitives.toml || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
