# Ceral build and sign-off

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
CONFIGS = signoff/primitives.toml signoff/cdc.toml signoff/vbuf.toml signoff/vbuf_fc.toml \
	signoff/sar_logic.toml signoff/primitives_sg13g2.toml
LATE_CONFIGS = signoff/views.toml signoff/converter.toml
CELLS = mim_unit cap_array5 pair_n mirror_n mirror_p tgate tgate_lvt ptap_ring nwell_ring comparator comparator_stage cdac inverter cdc_core vbuf vbuf_fc logic
XSCHEM ?= xschem
XSCHEMRC = xschem/xschemrc
SCHEMATICS = comparator_stage comparator cdc_core vbuf vbuf_fc \
	ceral_logic_inverter ceral_nand2 ceral_nor2 ceral_clock_gate ceral_flop ceral_flop_reset
BUFFER_DECKS = build/benches/vbuf_fc/vbuf_dc.sp build/benches/vbuf_fc/vbuf_loop.sp build/benches/vbuf_fc/vbuf_kick.sp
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
	cdc_core: \
	vbuf:--matched \
	vbuf_fc:--matched \
	ceral_logic_inverter: \
	ceral_nand2: \
	ceral_nor2: \
	ceral_clock_gate: \
	ceral_flop: \
	ceral_flop_reset: \
	ceral_logic_row:

.PHONY: all setup layouts schematics signoff test check-rings carry-residue vcm-load vbuf-fc-headroom verilog-params datasheet clean

all: signoff

# Install what the project imports and uses, once
# pip installs the packages of requirements.txt, and apt-get the Debian packages of a tool that is
# not on the path. The stamp keeps the set-up from running again until requirements.txt changes.
DEBIAN_TOOLS = gnuplot:gnuplot-nox iverilog:iverilog verilator:verilator

setup: build/stamp/setup

build/stamp/setup: requirements.txt
	@mkdir -p build/stamp
	@echo "setup: installing the Python packages of requirements.txt"
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt > build/stamp/setup_pip.log 2>&1 \
		|| { cat build/stamp/setup_pip.log; echo "setup: pip could not install requirements.txt" >&2; exit 1; }
	@missing=""; \
	for entry in $(DEBIAN_TOOLS); do \
		command -v $${entry%%:*} > /dev/null || missing="$$missing $${entry#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
		echo "setup: installing$$missing with apt-get"; \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; } \
			> build/stamp/setup_apt.log 2>&1 \
			|| { cat build/stamp/setup_apt.log; echo "setup: apt-get could not install$$missing" >&2; exit 1; }; \
	fi
	@touch $@

# Build every layout and netlist
layouts: schematics $(foreach cell,$(CELLS),build/stamp/$(cell)) build/lef/cdc_core.lef build/netlist/tb_cdc_core.spice \
	$(BUFFER_DECKS)

build/stamp/%: layout/%.tcl $(wildcard layout/ceral/*.tcl)
	@mkdir -p build/stamp
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/stamp/$*.log 2>&1 || { cat build/stamp/$*.log; exit 1; }
	@touch $@

# Build the core from the parts that it reads
build/stamp/cdc_core: build/stamp/cdac build/stamp/comparator build/stamp/inverter

# Write the core's abstract from its GDS, with a first line that says how
# Copy it to lef/cdc_core.lef when the layout changes, where [[rebuilt]] holds it equal to this one.
build/lef/cdc_core.lef: build/stamp/cdc_core layout/cdc_core_lef.tcl xschem/cdc_core.sym
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cdc_core_lef.tcl > build/stamp/cdc_core_lef.log 2>&1 \
		|| { cat build/stamp/cdc_core_lef.log; exit 1; }
	{ echo '# Abstract of cdc_core, written by make build/lef/cdc_core.lef from build/gds/cdc_core.gds (layout/cdc_core_lef.tcl), do not edit'; \
		cat build/lef/magic/cdc_core.lef; } > $@

# Write the benches of vbuf_fc from those of vbuf, with only the buffer's name changed
build/benches/vbuf_fc/%.sp: benches/%.sp benches/buffer_variant.tcl benches/variant.tcl
	tclsh benches/buffer_variant.tcl $< $@ vbuf_fc

# Netlist the schematics, each with its top level as a .subckt
schematics: $(foreach cell,$(SCHEMATICS),build/netlist/$(cell).spice)

build/netlist/%.spice: xschem/%.sch $(XSCHEMRC) $(wildcard xschem/*.sym)
	@mkdir -p build/netlist
	$(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x --no_x --tcl 'set undo_type memory; set lvs_netlist 1' -o build/netlist $< || { rm -f $@; exit 1; }

# Netlist the core's test bench as a top level, with the generated cells that it includes
build/netlist/tb_cdc_core.spice: xschem/tb_cdc_core.sch build/netlist/cdc_core.spice
	@mkdir -p build/netlist
	$(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x --no_x --tcl 'set undo_type memory' -o build/netlist $< || { rm -f $@; exit 1; }

# Rebuild the comparator when its input stage changes
build/netlist/comparator.spice: xschem/comparator_stage.sch

# Netlist the core and append the subcircuits that the generators write
build/netlist/cdc_core.spice: xschem/cdc_core.sch xschem/comparator.sch xschem/comparator_stage.sch $(XSCHEMRC) \
		$(wildcard xschem/*.sym) build/stamp/cdac build/stamp/tgate build/stamp/tgate_lvt build/stamp/inverter
	@mkdir -p build/netlist
	$(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x --no_x --tcl 'set undo_type memory; set lvs_netlist 1' -o build/netlist $< || { rm -f $@; exit 1; }
	cat $(foreach cell,$(GENERATED),build/netlist/$(cell).spice) >> $@

# Sign off every configuration, then print the open items
# The views and converter runs come last, because they read the datasheet and the Verilog
# model's weights, which are written from the tables that the other runs leave.
signoff: setup layouts
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	if $(MAKE) --no-print-directory datasheet verilog-params; then \
		for config in $(LATE_CONFIGS); do \
			signoff run $$config || status=1; \
		done; \
	else \
		status=1; \
	fi; \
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

# Run the tests in parallel, one ngspice thread and one run folder a worker, a test file each
TEST_WORKERS ?= $(shell nproc)
RESIDUE_CORES ?= 3

test: setup layouts
	$(PYTHON) -m pytest -v -n $(TEST_WORKERS) --dist loadfile tests

# Run a bench's variant on the extracted core at tt, ss and ff, outside CI
# The variant and its configuration are written into build/FOLDER/, and build/FOLDER/FOLDER.txt
# keeps what signoff prints. The arguments are the folder, the variant's generator in benches/,
# the bench that it copies and the variant's bench name.
define run_variant
	@mkdir -p build/$(1)
	tclsh benches/$(2).tcl benches/$(3).sp build/$(1)/$(2).sp
	printf '%s\n' '# $(4) run, written by make' 'include = "signoff/cdc.toml"' '' \
		'[[bench]]' 'name = "$(4)"' 'deck = "build/$(1)/$(2).sp"' > build/$(1)/cdc.toml
	signoff sim build/$(1)/cdc.toml $(4) --corner tt,ss,ff -j $(RESIDUE_CORES) \
		--out build/$(1)/run > build/$(1)/$(1).txt || { cat build/$(1)/$(1).txt; exit 1; }
	cat build/$(1)/$(1).txt
endef

# Bisect the major carries of the extracted core
carry-residue: layouts
	$(call run_variant,residue,carry_residue,carry,carry_residue)

# Measure the load on vcm of the extracted core, its transient and then its conductance at rest
vcm-load: layouts
	$(call run_variant,load,vcm_load,power,load)
	printf '%s\n' '# Conductance run, written by make' 'include = "signoff/cdc.toml"' '' \
		'[[bench]]' 'name = "conductance"' 'deck = "benches/vcm_conductance.sp"' > build/load/conductance.toml
	signoff sim build/load/conductance.toml conductance --corner tt,ss,ff -j $(RESIDUE_CORES) \
		--out build/load/conductance > build/load/conductance.txt || { cat build/load/conductance.txt; exit 1; }
	cat build/load/conductance.txt

# Print the headroom of vbuf_fc's devices at ss and ff, from its schematic
# The deck's show tables name the schematic's devices, so it runs with --schematic only.
vbuf-fc-headroom: layouts
	@mkdir -p build/headroom
	printf '%s\n' '# Headroom run, written by make' 'include = "signoff/vbuf_fc.toml"' '' \
		'[[bench]]' 'name = "headroom"' 'deck = "benches/vbuf_fc_headroom.sp"' > build/headroom/vbuf_fc.toml
	signoff sim build/headroom/vbuf_fc.toml headroom --schematic --corner ss,ff \
		--out build/headroom/run > build/headroom/headroom.txt || { cat build/headroom/headroom.txt; exit 1; }
	cat build/headroom/headroom.txt
	@for corner in ss ff; do \
		echo "== $$corner"; \
		grep -A5 '^ *device' build/headroom/run/spec/headroom/$$corner/run.log || exit 1; \
	done

# Write the Verilog model's parameters of each corner from the cdc run's sar records
SAR_RECORDS ?= build/signoff/cdc/spec/sar

verilog-params:
	@for corner in tt ss ff; do \
		tclsh verilog/cdc_params.tcl $(SAR_RECORDS)/$$corner/sar_input.txt build/verilog/$$corner/cdc_params.vh || exit 1; \
	done

# Write the datasheet from the sign-off runs of primitives, cdc and vbuf
# Copy build/doc/datasheet.md and build/doc/datasheet/ to doc/ when a figure moves, where
# signoff/views.toml holds the datasheet equal to the one just built.
PICTURE_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

datasheet: setup layouts
	@rm -rf build/doc
	$(PICTURE_PYTHON) doc/layout_picture.py build/gds/cdc_core.gds cdc_core build/doc/datasheet/cdc_core.png
	tclsh doc/datasheet.tcl . build/doc

clean:
	rm -rf build
