# impulse-ledger: characterise the IHP SG13G2 standard cells into Liberty.
# `make characterise` is the main job, `make test` runs the tests; both install what is missing.
# Every target's work goes through bin/impulse (`tclsh bin/impulse help` lists its commands).
SHELL := /bin/bash
TCLSH ?= tclsh
SHARED ?= ../shared
CORNER ?= tt
# CORNER=all: every corner the kit ships, in impulse::kit::corner_names' order (read from the kit).
ALL_CORNERS = $(shell echo 'lappend auto_path lib; package require impulse; puts [impulse::kit::corner_names]' | $(TCLSH))
CORNERS = $(if $(filter all,$(CORNER)),$(ALL_CORNERS),$(CORNER))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup characterise test meter-report reference ci clean

all: characterise

setup:
	@sh scripts/setup.sh

# The main job: measure every cell at $(CORNER) (liberty/$(CORNER)/<cell>.lib, one cell per
# file), merge them (build/$(CORNER)/impulse_$(CORNER).lib) and check the result in OpenSTA
# and Yosys. J sets the number of parallel ngspice sessions (default: the number of cores;
# with EXECUTOR=slurm, how many run at once in Slurm, default: as many as Slurm gives).
# EXECUTOR=slurm hands the sessions to Slurm as job arrays (README, "Clusters").
J ?=
EXECUTOR ?= local
# (The lint is a line of its own: make runs a recipe line that names $(MAKE) even under
# `make -n`, so a loop holding it would characterise on a dry run.)
characterise: setup
	@set -e; for c in $(CORNERS); do \
	  echo "$(TCLSH) bin/impulse characterise -corner $$c $(if $(J),-j $(J)) -executor $(EXECUTOR)"; \
	  $(TCLSH) bin/impulse characterise -corner $$c $(if $(J),-j $(J)) -executor $(EXECUTOR); \
	done
	$(MAKE) --no-print-directory lint-liberty

meter-report: setup
	$(TCLSH) bin/impulse meter-report

# tests/slurm.test starts a one-node Slurm cluster: slurm-wlm and munge from Debian.
.PHONY: setup-slurm
setup-slurm:
	@sh scripts/slurm-install.sh

test: setup setup-slurm
	$(TCLSH) bin/impulse test

# The seed documents, copied unchanged (never retyped) with their index.
reference:
	mkdir -p docs/reference
	cp $(SHARED)/reference/*.txt $(SHARED)/reference/INDEX.md docs/reference/

# The ring-oscillator correlation bench: Yosys onto our merged library, OpenSTA prediction,
# ngspice at two time steps, reports/ring-bench.md. SILICON=path fills the silicon column.
SILICON ?=
.PHONY: bench
bench: setup merge
	@set -e; for c in $(CORNERS); do \
	  $(TCLSH) bin/impulse bench -corner $$c $(if $(SILICON),-silicon $(SILICON)); \
	done

# Accuracy harness (issue 7): our tables vs the kit's and vs direct off-grid ngspice runs;
# writes reports/accuracy.md and its histograms, exits non-zero when a bar is missed.
# CELLS restricts the cells (default: every liberty/$(CORNER)/*.lib); J as for characterise.
CELLS ?=
.PHONY: check
check: setup
	@set -e; for c in $(CORNERS); do \
	  $(TCLSH) bin/impulse check -corner $$c $(if $(J),-j $(J)) $(CELLS); \
	done

# Liberty: merge liberty/$(CORNER)/*.lib (one cell each) into one library, then check it
# reads clean in OpenSTA and that Yosys maps a flop, a latch and an inverter onto it.
.PHONY: merge lint-liberty
merge:
	@set -e; for c in $(CORNERS); do $(TCLSH) bin/impulse merge -corner $$c; done

lint-liberty: merge
	@set -e; for c in $(CORNERS); do $(TCLSH) bin/impulse lint-liberty -corner $$c; done

# The landing check: the README's test command with the landing tests switched on
# (tests/landing.test: fresh characterisation of a cell sample, OpenSTA, Yosys, accuracy bars).
ci: setup
	IMPULSE_LANDING=1 $(MAKE) --no-print-directory test

# Verilog cell models (issue 21): verilog/<cell>.v from cells/*.tcl, each proved equal to its
# Liberty cell (liberty/tt/<cell>.lib) in Yosys. CELLS restricts the cells (default: all).
.PHONY: verilog
verilog:
	$(TCLSH) bin/impulse verilog -check $(CELLS)

# Views beside Liberty (issue 21): models proved equal to their Liberty cells, SDF round trips
# (every cell, the ring bench, gcd), the ring in Icarus with our models and SDF against OpenSTA
# and the ngspice period of reports/ring-bench.md -> reports/views.md.
.PHONY: views
views: setup merge
	$(TCLSH) bin/impulse views

# A release: refused (one line, non-zero) while UNMET.md holds a row; otherwise the notes
# (cells, arcs, corners, formats and their measured errors, read from reports/) go to the top
# of CHANGELOG.md, committed and tagged vVERSION (bin/impulse release).
VERSION ?=
.PHONY: release
release:
	$(TCLSH) bin/impulse release $(VERSION)

clean:
	rm -rf work build
