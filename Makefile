# Ceral build and sign-off

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
CONFIGS = signoff/primitives.toml signoff/cdc.toml signoff/vbuf.toml
CELLS = mim_unit cap_array5 pair_n mirror_n mirror_p tgate tgate_lvt ptap_ring nwell_ring comparator comparator_stage cdac inverter cdc_core
XSCHEM ?= xschem
XSCHEMRC = xschem/xschemrc
SCHEMATICS = comparator_stage comparator cdc_core
GENERATED = cdac ceral_tgate_lvt ceral_tgate ceral_inverter ceral_driver2 ceral_driver4 ceral_driver8 ceral_driver16

# Cells under the ring check, with --matched where rows need end dummies
RING_CHECKS = \
	ceral_mim_unit: \
	ceral_cap_array5: \
	ceral_pair_n:--matched \
	ceral_mirror_n:--matched \
	ceral_mirror_p:--matched \
	ceral_tgate: \
	ceral_tgate_lvt: \
	comparator:--matched \
	comparator_stage:--matched \
	cdac: \
	ceral_inverter: \
	ceral_driver2: \
	ceral_driver4: \
	ceral_driver8: \
	ceral_driver16: \
	cdc_core:

.PHONY: all layouts schematics signoff test check-rings clean

all: signoff

# Build every layout and netlist
layouts: schematics $(foreach cell,$(CELLS),build/stamp/$(cell))

build/stamp/%: layout/%.tcl $(wildcard layout/ceral/*.tcl)
	@mkdir -p build/stamp
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/stamp/$*.log 2>&1 || { cat build/stamp/$*.log; exit 1; }
	@touch $@

# Build the core from the parts that it reads
build/stamp/cdc_core: build/stamp/cdac build/stamp/comparator build/stamp/inverter

# Netlist the schematics, each with its top level as a .subckt
schematics: $(foreach cell,$(SCHEMATICS),build/netlist/$(cell).spice)

build/netlist/%.spice: xschem/%.sch $(XSCHEMRC) $(wildcard xschem/*.sym)
	@mkdir -p build/netlist
	$(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x --no_x --tcl 'set undo_type memory; set lvs_netlist 1' -o build/netlist $< || { rm -f $@; exit 1; }

# Rebuild the comparator when its input stage changes
build/netlist/comparator.spice: xschem/comparator_stage.sch

# Netlist the core and append the subcircuits that the generators write
build/netlist/cdc_core.spice: xschem/cdc_core.sch xschem/comparator.sch xschem/comparator_stage.sch $(XSCHEMRC) \
		$(wildcard xschem/*.sym) build/stamp/cdac build/stamp/tgate build/stamp/tgate_lvt build/stamp/inverter
	@mkdir -p build/netlist
	$(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x --no_x --tcl 'set undo_type memory; set lvs_netlist 1' -o build/netlist $< || { rm -f $@; exit 1; }
	cat $(foreach cell,$(GENERATED),build/netlist/$(cell).spice) >> $@

# Sign off every configuration, then print the open items
signoff: layouts
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Check every dummy and guard ring
check-rings: layouts
	@status=0; \
	for entry in $(RING_CHECKS); do \
		cell=$${entry%%:*}; flag=$${entry#*:}; \
		$(PYTHON) checks/rings.py build/gds/$$cell.gds $$cell $$flag || status=1; \
	done; \
	exit $$status

test: layouts
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
