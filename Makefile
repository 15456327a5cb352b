# Mezadd -- full-adder bit slices for IHP SG13G2.
#
#   make          the main job: the sizing loop on a quick range (3 levels, no descent) at the
#                 default bound, its winners beside the kit (reports/sweep.md, Pareto tables
#                 and plots), then the target list (same as make main)
#   make cells    generate layouts (GDS, .mag) only
#   make check    cells + DRC (Magic, run_drc.py) + LVS (netgen, KLayout) + extraction + ngspice
#   make drc | lvs | array | sim   one check on every cell (the layout is rebuilt)
#   make test     the tcltest suite (rebuilds what it needs)
#   make liberty  library Liberty (typ, slow, fast) characterized from the extracted layouts,
#                 and the characterizer checked on kit cells (reports/liberty_kit.md)
#   make views    liberty, then library LEF, Verilog (timing from the Liberty) and datasheets
#   make sweep    the full sizing loop: coarse levels, then the descent (BOUND=1.10 x the
#                 static adder's same delay at ss, each of worst input-to-SUM and CIN-to-COUT;
#                 LEVELS=4, ITERS=20, DELAY=worst or rippleN)
#   make drives   the library's cells: the sizing loop for each drive xN at N x 10 fF on every
#                 output, each delay held to x1's bound, output stages never narrower than the
#                 smaller drive's; then lib/cells.tcl from the winners (then make views)
#   make stacks   4-, 8- and 16-bit ripple stacks of the library cells and of the inverting
#                 carry chain, checked and simulated: reports/stacks.md
#   make corners  every library cell at the kit's five corners and VDD 1.08-1.32 V: tables and
#                 plots, reports/corners.md
#   make targets  reports/targets.md: every target figure, measured now, met or not
#   make abut     every macro against every kit cell and every macro, reports/abut.md
#   make release  tag vVERSION and tar lib/ (refused while a target is not met)
#   make clean    remove build/

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCLSH ?= tclsh
CELLS ?= mirror28 domino27 serf10 gdi10
BOUND ?= 1.10

.PHONY: all main cells check drc lvs array sim test clean sweep bench views liberty targets release

all: main

# The main job: the loop on a quick range, winners beside the kit composition.
main:
	@$(TCLSH) flow/sweep.tcl --bound $(BOUND) --levels 3 --iters 0
	@$(TCLSH) flow/targets.tcl

cells:
	@for c in $(CELLS); do $(TCLSH) flow/cells.tcl $$c || exit 1; done

check:
	@n=0; for c in $(CELLS); do n=$$((n+1)); echo "== cell $$n of $(words $(CELLS)): $$c"; \
	    $(TCLSH) flow/mezadd.tcl check $$c || exit 1; done
	@$(TCLSH) flow/mezadd.tcl summary $(CELLS)
	@$(TCLSH) flow/targets.tcl

drc lvs array sim:
	@for c in $(CELLS); do $(TCLSH) flow/mezadd.tcl $@ $$c || exit 1; done

test:
	@$(TCLSH) tests/all.tcl

clean:
	rm -rf build

# The sizing loop (all four topologies, default bound 1.10 x the static adder at ss). DELAY is
# what the bound and the Pareto front judge: worst (each of the slice's worst input-to-SUM and
# CIN-to-COUT delays against the static adder's same delay) or rippleN (an N-bit ripple adder of the slice, the carry N-2 times: make sweep
# DELAY=ripple16 writes reports/sweep_ripple16.md and pareto_<topology>_ripple16.csv).
LEVELS ?= 4
ITERS ?= 20
DELAY ?= worst
sweep:
	@$(TCLSH) flow/sweep.tcl --bound $(BOUND) --levels $(LEVELS) --iters $(ITERS) --delay $(DELAY)
	@$(TCLSH) flow/targets.tcl

# Drives: the library's cells. Drive xN of a topology is the loop's winner at N x 10 fF on every
# output (10 fF: the median load on our cells' outputs in the routed blocks, reports/block.md),
# each judged delay held to x1's bound, starting from and never below the next smaller drive's
# output stages (flow/sweep.tcl --drive N: reports/sweep_xN.md, pareto_<topology>_xN.csv);
# lib/cells.tcl is then written from the winners (flow/drives.tcl). Run the drives in order.
# DRIVES: the drives, one sweep each over the topologies CELLS_xN that ship it.
DRIVES ?= x1 x2 x4
CELLS_x1 ?= mirror28 domino27 comp42
CELLS_x2 ?= mirror28 domino27 comp42
CELLS_x4 ?= mirror28
.PHONY: drives
drives:
	@$(foreach d,$(DRIVES),echo "== drive $(d) ($(words $(DRIVES)) drives): $(CELLS_$(d))" && \
	    $(TCLSH) flow/sweep.tcl --cells "$(CELLS_$(d))" --bound $(BOUND) --drive $(patsubst x%,%,$(d)) \
	    --levels $(LEVELS) --iters $(ITERS) || exit 1;)
	@$(TCLSH) flow/drives.tcl
	@$(TCLSH) flow/targets.tcl

# Ripple stacks: 4-, 8- and 16-bit stacks of every library cell and of the inverting carry
# chain (mirror26 + mirror32), both DRCs, both LVS, extracted, full ripple at tt and ss.
.PHONY: stacks
stacks:
	@$(TCLSH) flow/stacks.tcl
	@$(TCLSH) flow/targets.tcl

# Corners and supply sweep: every library cell at tt, ss, ff, sf, fs and VDD 1.08-1.32 V.
.PHONY: corners
corners:
	@$(TCLSH) flow/corners.tcl

# Speed of the sizing loop (candidates per minute, time per stage); not part of the tests.
bench:
	@$(TCLSH) flow/sweep_bench.tcl mirror28

# Library views of lib/cells.tcl: lib/mezadd.lef, lib/mezadd.v (checked against the layouts).
# Library Liberty (lib/mezadd_typ.lib, mezadd_slow.lib, mezadd_fast.lib) from our ngspice runs on
# the extractions; then the characterizer against the kit's Liberty on two kit cells.
liberty:
	@$(TCLSH) flow/libchar.tcl
	@$(TCLSH) flow/libkit.tcl

views: liberty
	@$(TCLSH) flow/views.tcl
	@$(TCLSH) flow/datasheet.tcl
	@$(TCLSH) flow/targets.tcl

# The list of target figures (goals in tech/targets.tcl) from the committed reports.
targets:
	@$(TCLSH) flow/targets.tcl

# A release: version tag and build/release/mezadd-VERSION.tar.gz of lib/, only when every
# row of reports/targets.md is met (VERSION defaults to the file VERSION).
VERSION ?=
release: targets
	@$(TCLSH) flow/release.tcl $(if $(VERSION),--version $(VERSION))

# Routed blocks (block/): add8, mul4, add16, add4x8, mac8 and add6x8 from plain RTL, ours in
# both synthesis modes against the stronger kit-only twin at the twin's tightest clock and at
# 10 ns, through OpenROAD-flow-scripts without hooks, the kit's DRC and LVS on the routed GDS,
# reports/block.md ($MEZADD_BLOCK_JOBS runs at once).
.PHONY: block
block:
	@$(TCLSH) block/flow.tcl; rc=$$?; $(TCLSH) block/report.tcl; exit $$rc

# Exhaustive abutment (flow/abut.tcl): every library macro beside every kit cell and macro,
# stacked over every macro at every offset; run_drc.py and the short check; reports/abut.md.
.PHONY: abut
abut:
	@$(TCLSH) flow/abut.tcl
