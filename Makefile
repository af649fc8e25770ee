# illquad top-level make

PYTHON_EXE ?= /opt/eda/bin/python3
NETLIST_CELLS = demo vdba vdba_r5 tia level_shift vn_ref biquad_lp
SIGNOFF_CONFIGS = signoff/vdba.toml signoff/biquad_lp.toml

.PHONY: all signoff test check-guard clean
all: netlist layout

include xschem/netlist.mk
-include layout/layout.mk

# cell dependencies
xschem/demo_mirror.sch xschem/demo_mirror.sym: xschem/example.params
xschem/demo.sch xschem/demo.sym: xschem/example.params xschem/demo_mirror.sym
netlist/demo.spice: xschem/demo_mirror.sch
xschem/cgm_ref.sch xschem/cgm_ref.sym xschem/vdba_gm.sch xschem/vdba_gm.sym xschem/vdba_r5.sch xschem/vdba_r5.sym: xschem/vdba.params xschem/unit_chain.tcl
xschem/vdba.sch xschem/vdba.sym: xschem/vdba.params xschem/cgm_ref.sym xschem/vdba_gm.sym
netlist/vdba.spice: xschem/cgm_ref.sch xschem/vdba_gm.sch
xschem/level_shift.sch xschem/level_shift.sym xschem/vn_ref.sch xschem/vn_ref.sym: xschem/vdba.params xschem/level_shift.params xschem/unit_chain.tcl
xschem/tia.sch xschem/tia.sym: xschem/vdba.params xschem/tia.params xschem/unit_chain.tcl
xschem/biquad_lp.sch xschem/biquad_lp.sym: xschem/vdba.params xschem/biquad_lp.params xschem/unit_chain.tcl xschem/vdba.sym xschem/tia.sym xschem/level_shift.sym xschem/vn_ref.sym
netlist/biquad_lp.spice: xschem/cgm_ref.sch xschem/vdba_gm.sch xschem/vdba.sch xschem/tia.sch xschem/level_shift.sch xschem/vn_ref.sch

# sign-off of every configuration, whole
signoff: netlist layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.txt 2>&1; \
	  tail -n 40 build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -q 'SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# guard ring and common centroid of the input pair
#
# Both rules run even where the first fails, so that one report shows both.
check-guard: build/gds/vdba.gds
	@status=0; \
	$(PYTHON_EXE) rules/guard_ring.py build/gds/vdba.gds --top vdba || status=1; \
	$(PYTHON_EXE) rules/common_centroid.py build/gds/vdba.gds --top vdba || status=1; \
	exit $$status

# schematic checks of the design review at every corner: the mirror's loop
# margin and each device's saturation margin over the swing, and the low-pass
# block's loop, generator power-up and supply and noise shares
.PHONY: check-schematic
check-schematic: netlist
	signoff sim signoff/vdba_check.toml loop check --schematic --samples 0
	signoff sim signoff/biquad_lp_check.toml loop generator_powerup shares --schematic --samples 0

# gm/ID tables of the nfet and pfet at every corner, JOBS ngspice runs at a time
JOBS ?= $(shell nproc)
LUT_DEVICES = nfet_01v8 pfet_01v8
LUT_CORNERS = tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
TABLES = $(foreach device,$(LUT_DEVICES),$(foreach corner,$(LUT_CORNERS),build/tables/$(device)_$(corner).lut))
.PHONY: tables
tables: $(TABLES)
$(TABLES) &: lib/illquad/lut_sweep.tcl
	bin/illquad lut --jobs $(JOBS)

# project tests
test: tables
	tclsh tests/run.tcl

clean:
	rm -rf build

# long form of the benches: every corner and 300 mismatch samples
.PHONY: long
#
# The low-pass block has no layout yet, so its Q runs on the schematic.
long: netlist layout
	signoff sim signoff/vdba.toml gm --samples 300
	signoff sim signoff/biquad_lp.toml ac --schematic --corner tt --samples 300

# crossings of the specification's ranges, outside CI
#
# Both benches run and print even where one misses. The target fails when a
# bench could not run, or when a row that is met in CI misses at a crossing.
CROSSINGS = ss_cold_1v71,ff_hot_1v71,ss_cold_low_passives,ff_hot_high_passives
.PHONY: crossings
crossings: netlist layout
	tclsh benches/crossings.tcl signoff/vdba_crossings.toml vdba $(CROSSINGS) gm startup
