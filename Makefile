CONFIG := signoff/beltim.toml
DRAWN := ota int1_pair
CORNER ?= tt
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUTS := build/layout/ota.gds build/layout/int1_pair.gds
LVS_NETLISTS := build/lvs/ota.spice build/lvs/int1_pair.spice build/lvs/dacsel.spice
MERGED := build/merged/ota.spice build/merged/int1_pair.spice

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup tools layout merged plots run test sim study extracted-run pytest branch-sign crossed decim-bench decim-reset decim-flow clean

all: test

setup:
	@for tool in ngspice klayout signoff iverilog vvp openroad; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no ihp-sg13g2 kit under $(PDK_ROOT)"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# the newton limiter that tools/newton_limit.sh preloads into ngspice
tools: build/tools/newton_limit.so

build/tools/newton_limit.so: tools/newton_limit.c
	@mkdir -p build/tools
	gcc -O2 -Wall -shared -fPIC -o $@ $< -ldl -lm

# drawn cells, each from its own script, and the schematics that LVS compares them with,
# which are the simulated ones without their wire estimates
layout: $(LAYOUTS) $(LVS_NETLISTS)

build/lvs/%.spice: spice/%.spice
	@mkdir -p build/lvs
	grep -v cparasitic $< > $@

build/layout/%.gds: layout/%.py layout/draw.py
	$(KLAYOUT) -r $<

build/layout/int1_pair.gds: build/layout/ota.gds

# Magic's flat netlists of the drawn cells, and the same with the fingers of each
# transistor merged into one device, which simulates faster
merged: $(MERGED)

build/extracted/%.spice: build/layout/%.gds $(LVS_NETLISTS) signoff/%.toml
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@

# committed pictures of the drawn cells, and the datasheet's curves from the model
# and from the runs that make test leaves in build/signoff
plots: $(LAYOUTS)
	for cell in ota int1_pair; do \
	  $(KLAYOUT) -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/render.py || exit 1; \
	done
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/plots.py

# the 200-clock modulator at one corner, showing the deck's progress lines from its log
RUN_LOG = build/signoff/beltim.sim.mod_dc/spec/mod_dc/$(CORNER)/command.log
run: setup
	@signoff sim $(CONFIG) mod_dc --corner $(CORNER) --samples 0 & sim=$$!; \
	tail -n 0 -F --pid=$$sim $(RUN_LOG) 2>/dev/null | grep --line-buffered "^mod_dc at"; \
	wait $$sim

# one bench at one corner while designing: make sim BENCH=ota_ac
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: tools
	$(PYTHON) -m pytest -q tests

# the drawn cells' configurations run beside the modulator's, which takes longest, and
# their logs follow its own; the last lines are the three verdicts, and the target fails
# when any of them fails
test: setup layout merged pytest
	@mkdir -p build/test; status=0; \
	for name in $(DRAWN); do \
	  ( signoff run signoff/$$name.toml > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; \
	{ signoff run $(CONFIG); echo $$? > build/test/beltim.status; } | tee build/test/beltim.log; \
	wait; \
	for name in $(DRAWN); do cat build/test/$$name.log; done; \
	for name in $(DRAWN) beltim; do \
	  [ "$$(cat build/test/$$name.status)" = 0 ] || status=1; \
	  grep "^SIGNOFF" build/test/$$name.log || status=1; \
	done; \
	exit $$status

# the sign and size of every capacitor's charge packet, on the schematics, whose
# wiring the sign table describes; the drawn pair is held to them by LVS
branch-sign: layout
	@status=0; signoff sim $(CONFIG) branch_sign --corner tt --samples 0 --schematic || status=$$?; \
	grep -h "wrong branch" build/signoff/beltim.sim.branch_sign/spec/branch_sign/tt/post.log || true; \
	exit $$status

# each block's shortest bench at the crossed corners of benches/crossed_corners.toml,
# outside CI; the target fails when any signoff sim exits non-zero
CROSSED_BENCHES := ota_ac cmfb_ac comp_decision clk_phases int1_step
CROSSED_CORNERS := ss_cold_bcs ss_hot_bcs ss_hot_hv ff_hot_lv ff_cold_wcs sf_cold fs_cold sf_hot fs_hot
crossed:
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim benches/crossed_corners.toml $$bench --corner $$corner || status=1; \
	done; done; exit $$status

# solver settings of mod_dc outside CI, each case into build/study/NAME at every corner
# and sample: make study NAME=stock STEP=0, make study NAME=loose OPTIONS="reltol=1e-3",
# make study NAME=one LOOSE=none (one tolerance to the end), make study NAME=skip BYPASS=1e-4;
# python3 -m model.solver_study build/study/A build/study/B compares two of them
STUDY_BENCH ?= window
study: tools
	MOD_DC_STEP="$(STEP)" MOD_DC_OPTIONS="$(OPTIONS)" MOD_DC_LOOSE="$(LOOSE)" MOD_DC_MAX_STEP="$(MAX_STEP)" \
	  MOD_DC_BYPASS="$(BYPASS)" \
	  signoff sim benches/mod_dc_study.toml $(STUDY_BENCH) -j $$(nproc) --out build/study/$(NAME)

# mod_dc on the merged extractions of the drawn cells, outside CI, one corner at a time
CORNER ?= tt
extracted-run: tools merged
	signoff sim benches/beltim_merged.toml mod_dc --corner $(CORNER) --samples 0 --out build/extracted-run/$(CORNER)

# the decimator: its RTL against the model's words, its reset test in Icarus, and its
# flow through OpenROAD at the slow and fast corners, each judged by its rows
decim-bench decim-reset decim-flow:
	signoff sim $(CONFIG) $(subst -,_,$@) --corner tt

clean:
	rm -rf build spec
