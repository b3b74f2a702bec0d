# Lawmote: benches, tests and sign-off.
#   make bench                     the settle bench at tt (the main job)
#   make bench CORNER=ss TEMP=-20 VDD=1.08 BENCH=settle
#   make mismatch                  300 fixed seeds of the mismatch bench at tt, into docs/mismatch.md
#   make mismatch CORNER=ss        100 fixed seeds of the settle bench at ss (or ff), into docs/mismatch.md
#   make trim-samples CORNER=ss    the trim search over 100 fixed seeds at ss (or ff), into docs/trim.md
#   make vtrim-tempco CORNER=tt    VREF's drift at every trim code (tempco/lawmote_tempco.toml, not in CI)
#   make crossings                 the corner crossings, each bench once, into docs/crossings.md (not in CI)
#   make test                      the measurement code's tests
#   make check                     what CI runs: tests, signoff run on every configuration, pending list
#   make layout                    draws every leaf (build/gds/lawmote_{ref,buf,bias,en}.gds from
#                                  layout/lawmote_*.py), the assembled top build/gds/lawmote.gds
#                                  and its LEF build/lef/lawmote.lef (layout/lawmote.py)
#   make extract                   every drawn cell's extracted netlist, build/extracted/CELL.spice
#   make wires                     the wiring between the blocks alone (top less leaves), which the
#                                  whole-circuit benches add: build/wires/lawmote_wires.sp, and the
#                                  top's share of the leaves' inner nets: build/wires/lawmote_inner.sp
#                                  (lawmote_open_inner.sp for the stability bench)
#   make layout-png                docs/lawmote_layout.png and docs/lawmote_ref_layout.png
#   make model CORNER=ff VDD=1.32 DUTY=1e-3
#                                  the model at a corner (VDD empty: the corner's own): VREF(T),
#                                  IBIAS, sigma, noise, threshold error over wake cycles and the
#                                  average current at that duty, into build/model/CORNER.json
#   make datasheet                 docs/datasheet.md, its plots and README's table, from the
#                                  sign-off runs of make check and make model CORNER=tt
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
VENV    := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export OPENBLAS_NUM_THREADS := 1

BENCH   ?= settle
CORNER  ?= tt
TEMP    ?=
VDD     ?=
SAMPLES ?=
DUTY    ?= 1e-3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES  := lawmote_ref lawmote_buf lawmote_bias lawmote_en
LEAF_GDS := $(LEAVES:%=build/gds/%.gds)
TOP_GDS := build/gds/lawmote.gds
LEF     := build/lef/lawmote.lef
WIRES   := build/wires/lawmote_wires.sp build/wires/lawmote_inner.sp build/wires/lawmote_open_inner.sp
GDS     := $(LEAF_GDS) $(TOP_GDS) $(LEF)
ATARG   := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: all bench mismatch trim-samples vtrim-tempco crossings test check venv layout extract wires layout-png model datasheet clean

all: check

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

bench: venv $(WIRES)
	signoff sim signoff/lawmote.toml $(BENCH) --corner $(CORNER) $(ATARG)

# Fixed-seed mismatch at CORNER, on the extracted core: the samples' summary replaces that
# corner's section of docs/mismatch.md (SAMPLES empty: 300 at tt, 100 at ss and ff).
mismatch: venv $(WIRES)
	$(VENV)/bin/python tools/mismatch.py run $(CORNER) $(SAMPLES)

# The VREF trim search over fixed-seed samples at CORNER (SAMPLES empty: 100), into docs/trim.md
# (not in CI, which samples the search 20 times at tt).
trim-samples: venv $(WIRES)
	$(VENV)/bin/python tools/trim_samples.py run $(CORNER) $(SAMPLES)

# VREF's drift at every trim code at CORNER: 32 runs, one per code (tempco/lawmote_tempco.toml,
# outside signoff/, so not in CI); the figures go to docs/design-notes.md by hand.
vtrim-tempco: venv $(WIRES)
	signoff sim tempco/lawmote_tempco.toml vtrim_tempco --corner $(CORNER) -j 4 --at code=$$(seq -s, 0 31) --out build/tempco/$(CORNER)

# The corner crossings of crossings/lawmote_crossings.toml (outside signoff/, so not in CI).
crossings: venv $(WIRES)
	$(VENV)/bin/python tools/crossings.py

test: venv
	mkdir -p build
	$(VENV)/bin/python -m pytest -q tests 2>&1 | tee build/pytest.log

check: test $(WIRES)
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; start=$$(date +%s); \
	  signoff run $$config; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

# The drawn blocks: the GDS is never committed, so CI draws it before the sign-off. Each leaf
# is a file target on its script and on the shared drawing helpers.
# The kit's PCell library writes a fixed file into the temp folder while it loads, so two KLayout
# runs at once (make -j, or the sign-off building faults in parallel copies) break each other:
# every run gets a temp folder of its own, removed afterwards.
KLAYOUT_RUN = t=$$(mktemp -d) && TMPDIR=$$t KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
KLAYOUT_END = ; s=$$?; rm -rf $$t; exit $$s
$(LEAF_GDS): build/gds/%.gds: layout/%.py layout/lawmote_draw.py lawmote/vtrim.py
	mkdir -p $(dir $@)
	$(KLAYOUT_RUN) layout/$*.py $(KLAYOUT_END)

# The whole IP: the four leaves' GDS placed and wired by layout/lawmote.py, with its LEF.
# The LEF's antenna gate areas come from the schematics (layout/lawmote_netlist.py reads them).
$(TOP_GDS) $(LEF) &: layout/lawmote.py layout/lawmote_draw.py layout/lawmote_netlist.py $(wildcard netlist/*.sp) $(LEAF_GDS)
	mkdir -p build/gds build/lef
	$(KLAYOUT_RUN) layout/lawmote.py $(KLAYOUT_END)

# Each inter-block net's top-level wiring alone (the assembled top's extraction less the four
# leaves' own), and each leaf's inner nets' share of the metal that the top lays over them
# (the Metal4 supplies and shield), which the models configuration's benches add to the
# hierarchy; made afresh from the layouts before every sign-off, so they never go stale.
$(WIRES) &: $(GDS) tools/wires.py $(VENV)/.done
	signoff extract signoff/lawmote_ip.toml lawmote
	for leaf in $(LEAVES); do signoff extract signoff/$$leaf.toml $$leaf; done
	$(VENV)/bin/python tools/wires.py build/extracted build/wires/lawmote_wires.sp

wires: venv $(WIRES)

layout: $(GDS)

extract: $(GDS)
	signoff extract signoff/lawmote_ip.toml lawmote
	for leaf in $(LEAVES); do signoff extract signoff/$$leaf.toml $$leaf; done

layout-png: $(GDS)
	$(KLAYOUT_RUN) layout/layout_png.py -rd gds=build/gds/lawmote.gds -rd out=docs/lawmote_layout.png $(KLAYOUT_END)
	$(KLAYOUT_RUN) layout/layout_png.py -rd gds=build/gds/lawmote_ref.gds -rd out=docs/lawmote_ref_layout.png $(KLAYOUT_END)

model: venv $(WIRES)
	$(VENV)/bin/python -m lawmote.model report --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) --duty $(DUTY)

# After make check (the sign-off runs it reads); the model's record at tt is made afresh.
datasheet: venv $(WIRES)
	$(MAKE) model CORNER=tt VDD= DUTY=$(DUTY)
	$(VENV)/bin/python tools/datasheet.py

clean:
	rm -rf build spec
