# Radlet: 2.4 GHz Class-E power amplifier hard IP on SKY130.
#   make run    set-up, the design script, and the pa bench at the typical corner
#   make test   set-up, the unit tests, the whole sign-off on each configuration, the pending list
#   make layout the drawn blocks' GDS from their Magic scripts (layout/*.tcl) into build/layout/
#   make extract   their extracted netlists, fingers as m copies, into build/merged/ (the PA benches')
#   make crossings  (outside CI) the short benches at the crossings of the ranges, docs/crossings.md
#   make pictures  the drawn cells' PNGs in docs/ (generated from build/layout by tools/layout_png.py)
#   make curves  the datasheet's waveform PNGs in docs/ (pa and range_change at tt, tools/curves.py)
#   make model  the behavioural model (model/radlet_pa.va) compiled by OpenVAF into build/model/
#   make amam, make freq  (outside CI) the model's supply and frequency sweeps, CSV and PNG in docs/
#   make rx, make rext  (outside CI) resistance studies with Magic's extresist: one finger group of
#               each device type of the last stage and the bank (rx), of the switch (rext)
# Tools the project needs on PATH: python3 (with its venv module), ngspice, signoff, openvaf; magic
# for the layouts ($PDK_ROOT set).

# Python: a virtual environment under build/venv, made by `python3 -m venv` from the python3 on PATH,
# with requirements.txt installed into it, so that set-up works where that python3 is externally
# managed (PEP 668: its pip refuses to install). The environment's bin/ is put first on PATH for
# every recipe, so that the benches' post scripts, which signoff starts as `python3 -m radlet...`,
# run in it too. SYSTEM_PYTHON, the python3 found before that, is handed to sub-makes (make test
# runs one), whose PATH already starts with the environment.
ifndef SYSTEM_PYTHON
SYSTEM_PYTHON := $(shell command -v python3)
endif
export SYSTEM_PYTHON
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
OPENVAF ?= openvaf
CONFIGS := $(wildcard signoff/*.toml)
CHECKED := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(CONFIGS))
# The design script's inputs: on-duty (the drive's aim, 45%, and its present 53% at tt), the drawn
# switch's drain C from the sw_cd bench on its extracted netlist (3.67 pF at 1.8 V and 3.30 pF at
# 4 V at tt with full-height source and drain metal, taken as 3.5 pF), the wiring at d (the cascode
# bias no longer samples d), the switch stack's on-resistance in each range, the bank switches' off
# C (0.4 fF/um, 2 x 3500 um), C0, the drivers' power from the drive bench at tt with the drawn
# switch's gates as the load (high range 48.3 mW), the low range's overhead (16.7 mW at tt, range
# bench) and its current limit (the switch's current with the segment on under the low range's vcg,
# 126 mA at tt, cgbias_lo bench) on the segment's stack (2.0 ohm: the model fit's segment and CG at
# the low range's vcg, tt), and the least
# Pout of the network trimmed for PAE; the MIM spread of the corners (the kit's cap high and low,
# +-11.5% in C per area): the bank is drawn 11.5% under its trimmed C, so that the slow corners,
# which have the MIMs high, sit at the trim (pa bench, ss_hot: 28.13% with the bank at the trim,
# 29.63% with it 11.5% smaller; tt 35.37 and 35.41%: Radlet design notes, Corners, second pass).
CLASSE_ARGS := --duty 0.45 --duty-now 0.53 --cd 3.5e-12 --cwire 0.25e-12 --ron 1.1 --ron-low 2.0 --bank-coff 2.8e-12 --c0 20e-12 --drive-mw 48.3 --drive-low-mw 16.7 --ilim-low 0.126 --pout-floor-dbm 20.2 --mim-spread 0.115

.PHONY: setup tools run design test unit signoff pending crossings clean layout extract pictures curves model amam freq rx rext

setup: tools $(VENV)/installed

# The environment, remade whenever requirements.txt changes; `installed` is written last, so that an
# interrupted install is redone.
$(VENV)/installed: requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "radlet: python3 is not on PATH; it is needed" >&2; exit 1; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tools:
	@for tool in ngspice signoff $(OPENVAF); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "radlet: $$tool is not on PATH; it is needed" >&2; exit 1; }; done

design: setup
	$(PYTHON) -m radlet.classe $(CLASSE_ARGS) --write cells/classe_values.spice

# signoff sim exits 0 when every row it judged is met, 1 when a row misses (the bench ran and printed
# its figures: make run succeeds and says so), 2 when the bench could not run (make run fails).
run: setup layout extract model
	$(PYTHON) -m radlet.classe $(CLASSE_ARGS)
	@status=0; signoff sim signoff/radlet.toml pa --corner tt --samples 0 || status=$$?; \
	if [ $$status -eq 1 ]; then \
	  echo "radlet: the pa bench ran; a row at tt is missed (the row lines above; signoff/pending)"; \
	elif [ $$status -ne 0 ]; then echo "radlet: the pa bench could not run (status $$status)" >&2; exit $$status; fi

unit: setup model
	$(PYTHON) -m pytest -q tests

# The behavioural model: three Verilog-A devices (switch, driver chain, range bank) compiled into
# one OSDI library, which the model PA deck (model/radlet_model.sp) loads into ngspice.
MODEL_OSDI := build/model/radlet_pa.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/radlet_pa.va
	@command -v $(OPENVAF) >/dev/null 2>&1 || { echo "radlet: $(OPENVAF) is not on PATH; it is needed to compile model/radlet_pa.va" >&2; exit 1; }
	@mkdir -p build/model
	rm -f $@
	$(OPENVAF) model/radlet_pa.va -o $@
	@test -s $@ || { echo "radlet: $(OPENVAF) wrote no $@" >&2; exit 1; }

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := radlet_drv_last radlet_sw radlet_capbank
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@command -v $(MAGIC) >/dev/null 2>&1 || { echo "radlet: $(MAGIC) is not on PATH; it is needed" >&2; exit 1; }
	@test -f $(MAGICRC) || { echo "radlet: $(MAGICRC) not found (PDK_ROOT)" >&2; exit 1; }
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "radlet: $< wrote no $@ (see build/layout/$*.log)" >&2; exit 1; }

# The drawn blocks as the whole-PA benches simulate them: signoff's extraction (Magic, capacitance
# only) with identical parallel fingers as one kit instance with m copies (tools/merge_fingers.py).
MERGED := $(DRAWN:%=build/merged/%.spice)

extract: $(MERGED)

build/merged/%.spice: build/layout/%.gds tools/merge_fingers.py
	signoff extract signoff/$*.toml $*
	@mkdir -p build/merged
	$(SYSTEM_PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# Outside CI (about 2 minutes): one finger group of each device type the drawn blocks use (the last
# stage's nfet and pfet of half b, one bank switch row with its stripes), cut out of the drawn GDS
# by layout/radlet_rx.tcl and extracted by Magic with capacitance only and with wire resistance
# (extresist) into build/rx/; tools/rx_table.py simulates them at tt against the kit model and a
# finger sliced into kit-model pieces with its contact columns' ladders, and prints the table.
rx: setup layout
	rm -rf build/rx
	@mkdir -p build/rx
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/radlet_rx.tcl > build/rx/magic.log 2>&1 < /dev/null
	@test -s build/rx/rx_hv_r.spice || { echo "radlet: layout/radlet_rx.tcl wrote no build/rx/rx_hv_r.spice (see build/rx/magic.log)" >&2; exit 1; }
	$(PYTHON) tools/rx_table.py build/rx

# Pictures of the drawn cells (KLayout, the kit's layer colours), committed in docs/ with this rule.
PYTHON_EXE ?= python3
pictures: layout
	@for cell in $(DRAWN); do $(PYTHON_EXE) tools/layout_png.py build/layout/$$cell.gds docs/layout_$$cell.png || exit 1; done

# The datasheet's waveform curves, committed in docs/ with this rule: the pa and range_change benches
# at tt, each in its own fresh run folder under build/curves, then tools/curves.py draws
# docs/wave_tt.png and docs/range_change.png from their wrdata files (about 2 minutes). signoff sim
# exits 1 when a row misses (the bench ran: its curve is drawn), 2 when the bench could not run.
curves: setup layout extract
	@for run in "pa pa" "range_change change"; do set -- $$run; rm -rf build/curves/$$2; status=0; \
	  echo "signoff sim signoff/radlet.toml $$1 --corner tt --samples 0 --out build/curves/$$2"; \
	  signoff sim signoff/radlet.toml $$1 --corner tt --samples 0 --out build/curves/$$2 || status=$$?; \
	  if [ $$status -gt 1 ]; then echo "radlet: the $$1 bench could not run (status $$status)" >&2; exit $$status; fi; done
	$(PYTHON) tools/curves.py --runs build/curves --out docs

signoff: setup layout extract model
	@status=0; for config in $(CHECKED); do signoff run $$config || status=1; done; exit $$status

# Outside CI (about 4 minutes each on 8 cores): the model's supply (AM-AM) and frequency sweeps at
# tt in both ranges, with at least three transistor points beside each (radlet/sweep.py through the
# sweeps' configuration); the table and its plot go into docs/ (generated, committed with this rule),
# failed points kept. signoff sim exits 2 when the sweep could not run.
SWEEP_CONFIG := signoff/sweeps/radlet_sweeps.toml
amam freq: setup layout extract model
	rm -rf build/sweeps/$@
	@status=0; signoff sim $(SWEEP_CONFIG) $@ --corner tt --samples 0 --out build/sweeps/$@ || status=$$?; \
	if [ $$status -gt 1 ]; then echo "radlet: the $@ sweep could not run (status $$status)" >&2; exit $$status; fi
	$(PYTHON) tools/sweep_plot.py $@ build/sweeps/$@/spec/$@/tt/$@.csv docs/$@.csv docs/$@.png \
	  "signoff sim $(SWEEP_CONFIG) $@ --corner tt, $$(date -u +%F), commit $$(git rev-parse --short HEAD)"

# Outside CI (about a minute): the drawn switch's resistance study. layout/radlet_sw.tcl with
# RADLET_SW_PART=rext draws one CS group and one CG group with the switch's generator parameters and
# straps (layout/radlet_sw_rext.tcl) and extracts each with capacitance only and with Magic's
# extresist into build/rext/; tools/rext_slices.py writes one finger of each in kit-model pieces
# with its contact columns' ladders; the sw_rext bench (signoff/rext/radlet_sw_rext.toml) prints
# their on-resistances at tt against the kit model's. Its figures are recorded in the design notes.
rext: setup
	@command -v $(MAGIC) >/dev/null 2>&1 || { echo "radlet: $(MAGIC) is not on PATH; it is needed" >&2; exit 1; }
	rm -rf build/rext && mkdir -p build/rext
	RADLET_SW_PART=rext $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/radlet_sw.tcl > build/rext/magic.log 2>&1 < /dev/null
	@for f in rcs_c rcs_r rcg_c rcg_r; do test -s build/rext/radlet_sw_$$f.spice || \
	  { echo "radlet: no build/rext/radlet_sw_$$f.spice (see build/rext/magic.log)" >&2; exit 1; }; done
	$(PYTHON) tools/rext_slices.py build/rext/slices.spice
	signoff sim signoff/rext/radlet_sw_rext.toml sw_rext --corner tt --schematic --out build/rext/sim

# Outside CI (several minutes): each block's short bench at the crossings of the specification's
# ranges; writes docs/crossings.md (generated), failures included.
crossings: setup layout extract
	$(PYTHON) tools/crossings.py --out docs/crossings.md

pending:
	@echo "signoff/pending (what is not met or not built yet):"; cat signoff/pending

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build .pytest_cache
