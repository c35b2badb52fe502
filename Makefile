# Kiesa build

PYTHON ?= .venv/bin/python
# Run Kiesa as a module, so that a copy of the project runs its own code. The
# console script of the editable install runs the checkout that made the venv.
KIESA ?= .venv/bin/python -m kiesa.cli
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_TCL = $(wildcard layout/*.tcl)
LAYOUT_GDS = $(patsubst layout/%.tcl,build/gds/%.gds,$(LAYOUT_TCL))

.PHONY: all views gds converter rtl test reports clean

all: views
	$(MAKE) gds

# Schematics, Magic Tcl, predictions and benches
views:
	$(KIESA) build switches
	$(KIESA) build cdac
	$(KIESA) build comparator
	$(KIESA) build sampling
	$(KIESA) build drivers
	$(KIESA) build top

# GDS from the Magic Tcl
gds: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.magic.log 2>&1 </dev/null
	@test -s $@ || { cat build/gds/$*.magic.log; echo "Magic wrote no $@"; exit 1; }

# The top cell reads the GDS of the cells that it places
SAR10_CELLS = sar10_cdac sar10_sample sar10_comp $(foreach group,0 1 2 3 4 5 6 7 8,sar10_driver$(group))
build/gds/sar10.gds: $(foreach cell,$(SAR10_CELLS),build/gds/$(cell).gds)

# The converter's views and GDS alone, which its faults rebuild
converter:
	$(KIESA) build cdac
	$(KIESA) build comparator
	$(KIESA) build sampling
	$(KIESA) build drivers
	$(KIESA) build top
	$(MAKE) build/gds/sar10.gds

# SAR logic as the shared object that d_cosim loads, built by ngspice's vlnggen
rtl: build/rtl/sar_logic.so

build/rtl/sar_logic.so: rtl/sar_logic.v
	@mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen ../../rtl/sar_logic.v > vlnggen.log 2>&1
	@test -s $@ || { cat build/rtl/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# Tests and sign-off
test:
	bash .ci/run

clean:
	rm -rf build

# Short sign-off reports for the docs
STYLES = finger waffle asymmetric_waffle cut_waffle

reports: all
	@mkdir -p reports
	set -e; for style in $(STYLES); do \
	    { echo "# Written by make reports from: signoff run signoff/switches.toml -D style=$$style -v"; \
	      signoff run signoff/switches.toml -D style=$$style -v; \
	      for corner in build/signoff/switches-$$style/spec/ron/*/; do cat $$corner/post.log; done; \
	    } > reports/switches-$$style.txt; \
	done
	{ echo "# Written by make reports from: signoff run signoff/sar10.toml -v"; \
	  signoff run signoff/sar10.toml -v; \
	  for corner in build/signoff/sar10/spec/linearity/*/; do echo "* $$corner"; cat $$corner/post.log; done; \
	} > reports/sar10.txt
	{ echo "# Written by make reports from: kiesa ratios"; .venv/bin/kiesa ratios; } > reports/ratios.txt
