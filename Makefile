# Ciestor build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'
PYTHON ?= python3

# Jobs for signoff: one a core, and no more than the available memory holds at 3.2 GB a macro run
MACRO_RUN_KB := 3200000
MEMINFO ?= /proc/meminfo
JOBS ?= $(shell awk -v cores="$$(nproc)" -v run=$(MACRO_RUN_KB) '/^MemAvailable:/ { jobs = int($$2 / run); \
	if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' $(MEMINFO))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists generated function crossings test pytest signoff jobs clean layout layout-png model-params datasheet x4-march-full

all: netlists

# Netlist leaf cells
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q "IS MISSING" $@ && { echo "missing symbol in $<"; rm -f $@; exit 1; } || true

# Write the generated sources: the array and its wires, and the stimulus, cell states and saved
# nodes of the macro benches. They are written every time, so that CI can compare them with the
# committed copies whatever the files' times are.
generated:
	$(PYTHON) scripts/make_array.py > spice/ciestor_array.sp.tmp
	mv spice/ciestor_array.sp.tmp spice/ciestor_array.sp
	$(PYTHON) scripts/make_array.py wires > spice/ciestor_array_wires.sp.tmp
	mv spice/ciestor_array_wires.sp.tmp spice/ciestor_array_wires.sp
	$(PYTHON) scripts/make_array.py schematic > spice/ciestor_array_schematic.sp.tmp
	mv spice/ciestor_array_schematic.sp.tmp spice/ciestor_array_schematic.sp
	$(PYTHON) scripts/make_stimulus.py
	$(PYTHON) -m ciestor.timing stimulus

netlists: $(NETLISTS) generated

# Run the function bench at tt
function: netlists
	signoff sim signoff/ciestor.toml function --corner tt

# Run each block's shortest bench at the crossings, outside CI, and write doc/crossings.md
crossings: netlists layout
	$(PYTHON) scripts/crossings.py

# Run the march of all 64 words of the 64 x 4 organisation, both patterns, outside CI
X4_CORNER ?= tt
x4-march-full: netlists layout
	signoff sim signoff/ciestor.toml x4_march_full --corner $(X4_CORNER) --out build/x4-march-full/$(X4_CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration, whole
signoff: netlists layout
	@jobs=$(JOBS); test -n "$$jobs" || { echo "no job count from /proc/meminfo"; exit 1; }; \
	echo "signoff jobs: $$jobs ($$(nproc) cores, $$(awk '/^MemAvailable:/ { printf "%.1f", $$2 / 1e6 }' $(MEMINFO)) GB available)"; \
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $$jobs 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# Print the job count that signoff would run with
jobs:
	@echo $(JOBS)

test: netlists layout pytest signoff

clean:
	rm -rf build

# Draw the bitcell array in Magic
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ciestor_array.tcl < /dev/null > build/layout.log 2>&1 || { tail -n 20 build/layout.log; exit 1; }
	@grep -E '^(drew|placed|wrote)' build/layout.log
	@test -f build/layout/ciestor_array.gds || { echo "layout script stopped early, see build/layout.log"; exit 1; }

# Render the cell and one corner of the array into doc/
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# Run the model bench at every corner and write model/params/
model-params: netlists layout
	$(PYTHON) scripts/model_params.py

# Run the datasheet's curves and write their pictures into doc/
datasheet: netlists layout layout-png
	$(PYTHON) scripts/datasheet.py
