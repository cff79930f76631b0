# despadrx

SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= python3
CONFIG := signoff/despadrx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := build/venv
RUN ?= build/signoff/despadrx
CORE_RUN ?= build/signoff/despadrx_core
RECORD_COMMIT = { git rev-parse --short HEAD | tr -d '\n'; git diff --quiet HEAD -- || printf -- -dirty; echo; }

.PHONY: all sim layout picture extracted zap test signoff check crossings flow datasheet lock clean

all: check

# whole circuit at one corner, all its figures
sim: extracted
	$(SIGNOFF) sim $(CONFIG) clock --corner $(CORNER)

# drawn core
layout: build/layout/core.gds

# Magic exits 0 when the script stops on an error, so the old GDS is removed first
build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1 \
	  || { cat build/layout/core.log; exit 1; }
	test -s $@ || { cat build/layout/core.log; exit 1; }

# picture of the drawn core, committed as doc/core_layout.png
picture: build/layout/core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/core_layout.png

# zap paths of the drawn core, counted into build/zap/report.txt and circuits/zap_path.spice
zap: build/layout/core.gds
	mkdir -p build/zap
	$(PYTHON_EXE) scripts/zap_path.py build/layout/core.gds --netlist circuits/zap_path.spice \
	  > build/zap/report.txt || { rm -f build/zap/report.txt; exit 1; }
	@echo "zap: wrote build/zap/report.txt and circuits/zap_path.spice"

# core netlist for simulation: Magic's extraction with the kit diodes named
extracted: build/core/core.spice

build/core/core.spice: build/layout/core.gds scripts/core_netlist.tcl $(wildcard circuits/*.spice)
	$(SIGNOFF) extract -D core_netlist= signoff/despadrx_core.toml core
	mkdir -p build/core
	tclsh scripts/core_netlist.tcl circuits build/extracted/core.spice $@

test: extracted
	tclsh tests/run.tcl

# each run's commit is written beside its report for the datasheet
signoff: extracted
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  status=0; $(SIGNOFF) run $$config || status=$$?; \
	  $(RECORD_COMMIT) > build/signoff/$$(basename $$config .toml)/commit.txt; \
	  test $$status -eq 0; \
	done

check: test signoff

# crossing corners, outside CI
crossings: extracted
	$(SIGNOFF) run crossings/despadrx_crossings.toml --only spec -v

# decoder through the stock flow, outside sign-off
flow:
	tclsh scripts/flow.tcl build/flow

# matplotlib for the datasheet plots, from PyPI into a virtual environment
$(VENV)/matplotlib.stamp:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet matplotlib==3.11.2
	touch $@

# datasheet plots and tables from existing sign-off runs
datasheet: $(VENV)/matplotlib.stamp picture
	$(VENV)/bin/python scripts/datasheet.py --run $(RUN) --core-run $(CORE_RUN)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
