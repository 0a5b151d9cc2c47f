# ============================================================================
# Makefile  Stelpa build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/stelpa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= lane

.PHONY: all check tools deps tables rtl gds layout-plot test signoff sim lane plots pending crossed model-params deskew-sweep txclk-sweep area clean

all: rtl

# ----------------------------------------------------------------------------
# Python packages, installed on first use
# ----------------------------------------------------------------------------

DEPS := build/.deps

deps: $(DEPS)

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

tools:
	@for tool in ngspice iverilog signoff magic netgen klayout $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit: PDK_ROOT/sky130A"; exit 1; }

tables: tools $(DEPS)
	$(PYTHON) kit/sweep.py --out kit/tables

rtl: tools
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/stelpa_lane_logic.vvp rtl/stelpa_tx_gearbox.sv rtl/stelpa_rx_gearbox.sv rtl/stelpa_lane_logic.sv
	iverilog -g2012 -s stelpa_slice_logic -o build/rtl/stelpa_slice_logic.vvp \
	  rtl/stelpa_pkg.sv $(filter-out rtl/stelpa_pkg.sv,$(sort $(wildcard rtl/*.sv)))

# The drawn cells, never committed
gds: tools $(DEPS)
	mkdir -p build/gds
	$(PYTHON) layout/stelpa_slicer_pair.py --out build/gds/stelpa_slicer_pair.gds

layout-plot: gds
	$(PYTHON) tools/plot_layout.py build/gds/stelpa_slicer_pair.gds doc/img/slicer_pair_layout.png \
	  --commit "$$(git rev-parse --short HEAD)"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: rtl $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: rtl gds $(DEPS)
	signoff run $(CONFIG)

sim: rtl gds $(DEPS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lane: rtl gds $(DEPS)
	signoff sim $(CONFIG) lane --corner $(CORNER)

LANE_RUN ?= build/signoff/stelpa/spec/lane/tt

plots: $(DEPS)
	$(PYTHON) stelpa/channel.py doc/img/channel_loss.png
	$(PYTHON) tools/plot_eye.py $(LANE_RUN) doc/img/eye_tt.png

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# Every configuration runs, and the first failure sets the exit status.
check: rtl gds $(DEPS)
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) -s pending; exit $$status

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------

# CROSSED_BENCH and CROSSED_CORNER narrow the runs, with commas between names.
crossed: tools $(DEPS)
	$(PYTHON) tools/crossed.py run $(if $(CROSSED_BENCH),--bench $(CROSSED_BENCH)) $(if $(CROSSED_CORNER),--corner $(CROSSED_CORNER)); \
	status=$$?; $(PYTHON) tools/crossed.py report && exit $$status

# ----------------------------------------------------------------------------
# Model parameter sets of the logic bench, outside CI
# ----------------------------------------------------------------------------

# The model bench stops after its block runs when STELPA_BLOCKS_ONLY is set.
MODEL_CORNERS ?= tt ss ff

model-params: tools $(DEPS)
	@for corner in $(MODEL_CORNERS); do \
	  STELPA_BLOCKS_ONLY=1 signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model-params/$$corner; \
	  cp build/model-params/$$corner/spec/model/$$corner/model_params.json tests/cases/model_params_$$corner.json || exit 1; \
	done

# ----------------------------------------------------------------------------
# Full deskew sweep against the composed table, outside CI
# ----------------------------------------------------------------------------

# Every code is simulated, one corner at a time, and the bench adds the
# differences between the composed table and the full one to its figures.
deskew-sweep: tools $(DEPS)
	@for corner in $(or $(DESKEW_CORNERS),tt ss ff); do \
	  STELPA_DESKEW_FULL=1 signoff sim $(CONFIG) deskew --corner $$corner -j 1 --out build/deskew-sweep/$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Full txclk release sweep, outside CI
# ----------------------------------------------------------------------------

# The sign-off run has two releases a select. This target runs the 16 resets
# of txclk_sweep.sp through a copy of the configuration that names that deck.
txclk-sweep: tools $(DEPS)
	@mkdir -p build/txclk-sweep
	@sed -e 's#"benches/txclk.sp"#"benches/txclk_sweep.sp"#' \
	  -e 's#"python3 benches/txclk.py"#"python3 benches/txclk.py --releases-per-select 8"#' \
	  $(CONFIG) > build/txclk-sweep/stelpa.toml
	@grep -q '"benches/txclk_sweep.sp"' build/txclk-sweep/stelpa.toml && \
	  grep -q 'releases-per-select 8"' build/txclk-sweep/stelpa.toml || \
	  { echo "txclk-sweep: the txclk bench entry of $(CONFIG) has changed"; exit 1; }
	@for corner in $(or $(TXCLK_CORNERS),tt ss ff); do \
	  signoff sim build/txclk-sweep/stelpa.toml txclk --corner $$corner -j 1 --out build/txclk-sweep/$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Area report, outside CI
# ----------------------------------------------------------------------------

# Device area of the cells and synthesised cell area of the logic.
area: tools gds
	$(PYTHON) tools/area.py --out doc/area.md

clean:
	rm -rf build
