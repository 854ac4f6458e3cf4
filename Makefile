CONFIG := signoff/beltim.toml
CORNER ?= tt
PYTHON ?= python3

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all setup run test sim pytest branch-sign crossed clean

all: test

setup:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "no ihp-sg13g2 kit under $(PDK_ROOT)"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# the 200-clock modulator at one corner, showing the deck's progress lines from its log
RUN_LOG = build/signoff/beltim.sim.mod_dc/spec/mod_dc/$(CORNER)/run.log
run: setup
	@signoff sim $(CONFIG) mod_dc --corner $(CORNER) --samples 0 & sim=$$!; \
	tail -n 0 -F --pid=$$sim $(RUN_LOG) 2>/dev/null | grep --line-buffered "^mod_dc at"; \
	wait $$sim

# one bench at one corner while designing: make sim BENCH=ota_ac
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

test: setup pytest
	signoff run $(CONFIG)

# the sign and size of every capacitor's charge packet
branch-sign:
	@status=0; signoff sim $(CONFIG) branch_sign --corner tt --samples 0 || status=$$?; \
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

clean:
	rm -rf build spec
