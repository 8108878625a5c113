# kobias: build and sign off an N-unit driver (make N=8). Outputs go to build/nN/.
# Each step is a file target, so a re-run redoes only what changed.
N ?= 1
# A bad N stops make before anything is written. N is exactly one of the whole numbers
# 1..16 written plainly (kobias/units_input.py refuses the same): no blank, sign, point,
# leading zero or second word ('1 x' built into build/n1 and x/, '08' into build/n08).
UNITS_ALLOWED := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
# make drops the blanks after '=' of a command-line N=" 8" before this file sees N;
# its own argument list keeps them (Linux /proc; where it is missing this part is void).
N_ARGS := $(shell tr '\0' '\n' < /proc/$$PPID/cmdline 2>/dev/null | grep '^N=')
ifneq ($(words $(N))|$(N)|$(N_ARGS),1|$(filter $(UNITS_ALLOWED),$(N))|$(if $(N_ARGS),N=$(N)))
$(error kobias: N must be one of the whole numbers 1 to 16 written plainly (no blank, sign, point or leading zero), got '$(or $(N_ARGS),N=$(N))')
endif
BUILD ?= build/n$(N)
SPEC ?= spec/driver.yaml
# Test workers: all the cores this shell may use, or JOBS=k (make test JOBS=2) on a
# shared machine. nproc honours OMP_NUM_THREADS, which this Makefile sets to 1.
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
TOP := driver_n$(N)
# The project's Python: a venv over the system's (which has klayout.db), made on
# first use from pyproject.toml, so `make N=1` works on a fresh machine.
VENV := .venv
PYTHON := $(VENV)/bin/python
PY ?= python3

# The machine defaults to sky130A: every step runs on SG13G2.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHON_EXE ?= $(CURDIR)/$(PYTHON)
export OMP_NUM_THREADS := 1

SRC := $(wildcard kobias/*.py kobias/*/*.py kobias/*/*.tcl benches/*) Makefile

# The .tran Pin sweep's form (kobias/largesignal.py): short (the points around compression,
# OP1dB at 64, 256 and 1024 points per cycle; `make N=8` and CI) or full (`make N=8 large`:
# the whole curve from -30 dBm to 3 dB past compression, and its plots in the report). The
# form is a file in the build folder, so a change of form re-runs the figures step.
ifneq ($(filter large,$(MAKECMDGOALS)),)
export PINSWEEP := full
endif
PINSWEEP ?= short

.PHONY: all large steps venv test survey sweep kit schematic gds layout-check drc lvs pex reduce pex-full figures check report clean analysis fixtures FORCE
# A failed step leaves no target behind, so a re-run redoes it.
.DELETE_ON_ERROR:

# A missing kit or a malformed spec stops everything at once with one line (exit 2).
# Then every step that can run runs (-k: a DRC fail does not hide the LVS result),
# and the report says what passed and what did not; the exit status is the worst.
all: $(VENV)/.ok
	@$(PYTHON) -m kobias.kit >/dev/null || exit 2
	@$(PYTHON) -m kobias.spec --validate --spec $(SPEC) || exit 2
	@$(MAKE) --no-print-directory -k steps; st=$$?; \
	$(PYTHON) -m kobias.report --units $(N) --build $(BUILD) --spec $(SPEC) && exit $$st
steps: $(BUILD)/layout/layout.ok $(BUILD)/drc/drc.ok $(BUILD)/lvs/lvs.ok $(BUILD)/figures.json

# make N=8 large: everything `make` does, with the full Pin sweep (PINSWEEP above).
large: all

$(VENV)/.ok: pyproject.toml
	@echo "[kobias] venv: $(VENV) (--system-site-packages) with the project and its test tools"
	$(PY) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	@touch $@
venv: $(VENV)/.ok

# The test suite (the README's test command): JOBS workers (default: every core this
# shell may use), one file per worker.
test: $(VENV)/.ok
	rm -f build/tests/junit.xml && $(PYTHON) -m pytest -n $(JOBS) --dist loadfile --junitxml=build/tests/junit.xml

# The survey (first milestone): the binding rows' figures of the N=8 schematic at typical,
# 27 C, printed and in build/survey/survey_n8.json. N defaults to 8 here (make survey N=4).
# The N=8 record the milestone rests on is kept in docs/ (make analysis prints it).
SURVEY_N := $(if $(filter command line environment,$(origin N)),$(N),8)
survey: $(VENV)/.ok
	@$(PYTHON) -m kobias.kit >/dev/null || exit 2
	$(PYTHON) -m kobias.survey --units $(SURVEY_N) --out build/survey
	@if [ "$(SURVEY_N)" = 8 ]; then mkdir -p docs && cp build/survey/survey_n8.json docs/survey_n8.json; fi

# The sweep (not part of CI): builds and signs off (DRC, LVS, extraction) every N in
# SWEEP_UNITS (1-16, or make sweep SWEEP_UNITS=1,4,8), one N per worker, JOBS workers,
# each N with this Makefile's own targets into build/sweep/nN; writes build/sweep/sweep.md
# and sweep.json (size, area, DRC count, LVS verdict, the extraction's verdict, wall time,
# time against N=1's in the same run and peak memory, each step's time) and prints the
# table. Exit status non-zero when any N is not DRC-clean, LVS-matched and extracted.
SWEEP_UNITS ?= 1-16
sweep: $(VENV)/.ok
	$(PYTHON) -m kobias.sweep --units $(SWEEP_UNITS) --out build/sweep --jobs $(JOBS)

kit: $(VENV)/.ok
	@$(PYTHON) -m kobias.kit

$(BUILD)/.units: $(SRC) | $(VENV)/.ok
	@$(PYTHON) -m kobias.kit
	@mkdir -p $(BUILD) && touch $@

# schematic: xschem .sch/.sym, xschem's netlist (simulation) and the LVS CDL
$(BUILD)/$(TOP).spice $(BUILD)/$(TOP).cdl &: $(BUILD)/.units
	@echo "[kobias] schematic: xschem netlist of $(TOP)"
	$(PYTHON) -m kobias.xschem --units $(N) --out $(BUILD)
schematic: $(BUILD)/$(TOP).cdl

# layout: SG13_dev PCells placed and wired with klayout.db
$(BUILD)/$(TOP).gds: $(BUILD)/.units
	@echo "[kobias] layout: $(TOP).gds"
	$(PYTHON) -m kobias.layout --units $(N) --out $@
gds: $(BUILD)/$(TOP).gds

# layout check: guard ring, units common-centroid about the mirror reference, dummies
$(BUILD)/layout/layout.ok: $(BUILD)/$(TOP).gds
	@echo "[kobias] layout check: $(TOP)"
	$(PYTHON) -m kobias.signoff.layout_check $< $(BUILD)/layout && touch $@
layout-check: $(BUILD)/layout/layout.ok

# DRC: kit's full KLayout deck, density off (a block, not a finished tile)
$(BUILD)/drc/drc.ok: $(BUILD)/$(TOP).gds
	@echo "[kobias] DRC: $(TOP)"
	$(PYTHON) -m kobias.signoff.drc $< $(BUILD)/drc && touch $@
drc: $(BUILD)/drc/drc.ok

# LVS: kit's KLayout deck, pins and device sizes, read from the .lvsdb cross-reference
$(BUILD)/lvs/lvs.ok: $(BUILD)/$(TOP).gds $(BUILD)/$(TOP).cdl
	@echo "[kobias] LVS: $(TOP)"
	$(PYTHON) -m kobias.signoff.lvs $(BUILD)/$(TOP).gds $(BUILD)/$(TOP).cdl $(BUILD)/lvs && touch $@
lvs: $(BUILD)/lvs/lvs.ok

# extraction: Magic R-C, HBTs repaired and checked against the schematic
$(BUILD)/pex/$(TOP).pex.spice: $(BUILD)/$(TOP).gds $(BUILD)/$(TOP).cdl $(BUILD)/lvs/lvs.ok
	@echo "[kobias] extraction: $(TOP)"
	$(PYTHON) -m kobias.signoff.pex $(BUILD)/$(TOP).gds $(BUILD)/pex --top $(TOP) --ref $(BUILD)/$(TOP).cdl
pex: $(BUILD)/pex/$(TOP).pex.spice

# the reduced extracted network (every device terminal and pin kept, internal nodes
# eliminated), held against the full one at the corners the spec's extracted rows name;
# a reduction that disagrees leaves no netlist (kobias.reduction, pex/reduce.json)
$(BUILD)/pex/$(TOP).red.spice: $(BUILD)/pex/$(TOP).pex.spice $(BUILD)/$(TOP).spice $(SPEC)
	@echo "[kobias] reduction: $(TOP)"
	$(PYTHON) -m kobias.reduction --units $(N) --build $(BUILD) --spec $(SPEC)
reduce: $(BUILD)/pex/$(TOP).red.spice

# the Pin sweep's form of the last figures run: rewritten only when it changes
$(BUILD)/.pinsweep: FORCE | $(BUILD)/.units
	@echo $(PINSWEEP) | cmp -s - $@ || echo $(PINSWEEP) > $@
FORCE:

# figures: benches on the schematic and the reduced extracted netlist; the block's area from the GDS
$(BUILD)/figures.json: $(BUILD)/$(TOP).spice $(BUILD)/pex/$(TOP).red.spice $(BUILD)/$(TOP).gds $(SPEC) $(BUILD)/.pinsweep
	@echo "[kobias] benches: $(TOP) (Pin sweep: $(PINSWEEP) form)"
	$(PYTHON) -m kobias.figures --units $(N) --build $(BUILD) --gds $(BUILD)/$(TOP).gds --spec $(SPEC) --pin-sweep $(PINSWEEP)
figures: $(BUILD)/figures.json

# For checking the reduction: every bench of the flow on the full extracted network (not
# the reduced one), into $(BUILD)/pex-full/ (its own figures.json, report and curves).
# Not part of `make`: the .tran benches on the full N=8 network take about 160x the
# schematic's time.
$(BUILD)/pex-full/figures.json: $(BUILD)/$(TOP).spice $(BUILD)/pex/$(TOP).pex.spice $(BUILD)/$(TOP).gds $(SPEC)
	@echo "[kobias] benches on the full extracted network: $(TOP)"
	@mkdir -p $(BUILD)/pex-full
	$(PYTHON) -m kobias.figures --units $(N) --build $(BUILD)/pex-full --pex $(BUILD)/pex/$(TOP).pex.spice --netlist $(BUILD)/$(TOP).spice --gds $(BUILD)/$(TOP).gds --spec $(SPEC)
pex-full: $(BUILD)/pex-full/figures.json

# spec check and the sign-off report
check: $(BUILD)/figures.json
	$(PYTHON) -m kobias.spec --figures $(BUILD)/figures.json --units $(N) --spec $(SPEC)

report:
	$(PYTHON) -m kobias.report --units $(N) --build $(BUILD) --spec $(SPEC)

# The hand analysis (brief requirement 1): the paper's Eq. (1), (18)-(21) beside its
# Table 2, the kit's numbers for N = 1..16, the .op check of the scaling, the DC check
# of the V_BE shift and the first milestone; printed, and written to docs/.
analysis: $(VENV)/.ok
	@$(PYTHON) -m kobias.kit >/dev/null || exit 2
	$(PYTHON) -m kobias.hand_report --write docs/hand_analysis.md --run-dir build/analysis

# Files taken from elsewhere, cut by command: Table 2 of the linearization-bias paper,
# "Design of 900 MHz SiGe Power Amplifier with Linearization Bias Circuit" (tab-separated).
LINBIAS_PAPER := ../shared/refs/zhang-900mhz-sige-pa-linearization-bias.txt
fixtures:
	@test -f $(LINBIAS_PAPER) || { echo "kobias: the linearization-bias paper is missing: $(LINBIAS_PAPER) not found" >&2; exit 2; }
	@grep -qxF 'Design of 900 MHz SiGe Power Amplifier with Linearization Bias Circuit' $(LINBIAS_PAPER) || { echo "kobias: $(LINBIAS_PAPER) is not the linearization-bias paper (no title line)" >&2; exit 2; }
	sed -n '/^Table 2\./,/stability improvement/p' $(LINBIAS_PAPER) | grep -P '\t' > tests/fixtures/linearization_bias_paper_table2.tsv

clean:
	rm -rf $(BUILD)
