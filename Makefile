# okadrop: build, test and sign-off entry points.
#   make link     the main job: the whole link at typical (link_prbs, transistors)
#   make test     the project's own tests (measurement code, generators, bin check)
#   make bincheck every cell's MOSFET geometries against the kit's model bins
#   make signoff  the whole sign-off, as CI runs it (long: start it in the background)
#   make crossings each block's shortest bench at the specification's crossings, outside CI
#   make crossings-drawn the drawn core's receiver rows at the crossings (rx_sens, link_eye)
#   make gds      the drawn core (build/gds/okadrop_core.gds) and its LVS schematic
#   make layout-png docs/okadrop_core_layout.png from the GDS
#   make model    the model bench at one corner (CORNER=tt): block runs, parameters, Icarus
#   make model-long a 32767-bit PRBS15 through the model at each corner, into docs/datasheet.md
#   make datasheet-runs the datasheet's own runs (outside CI), then make plots
#   make plots    the datasheet's PNGs from those runs and from the model bench's runs
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/okadrop.toml

GENERATED := line/okadrop_line.spice benches/lib/okadrop_patterns.spice

.PHONY: all generated check-generated link test bincheck signoff sim crossings crossings-drawn clean gds lvs-netlist layout-png \
	model model-long datasheet-runs plots pydeps

all: generated

generated: $(GENERATED)

line/okadrop_line.spice: tools/mkline.py
	$(PYTHON) tools/mkline.py > $@.tmp && mv $@.tmp $@

benches/lib/okadrop_patterns.spice: tools/mkpattern.py
	$(PYTHON) tools/mkpattern.py > $@.tmp && mv $@.tmp $@

# Rebuild the generated files from their generators and fail if they differ from the
# committed ones.
check-generated:
	@set -e; for f in $(GENERATED); do \
	  case $$f in line/*) g=tools/mkline.py;; *) g=tools/mkpattern.py;; esac; \
	  $(PYTHON) $$g > build/$$(basename $$f).rebuilt; \
	  cmp -s build/$$(basename $$f).rebuilt $$f || { echo "$$f differs from what $$g writes"; exit 1; }; \
	  echo "$$f equals what $$g writes"; \
	done

build:
	mkdir -p build

check-generated: | build

# The drawn core: layout/okadrop_core.py draws it from the kit's layers; tools/mklvs.py writes
# the schematic that LVS reads (cells/ less the estimated wire-load capacitors).
GDS := build/gds/okadrop_core.gds
LVSNET := build/lvs/okadrop_core.spice

gds: $(GDS) $(LVSNET)

$(GDS): layout/okadrop_core.py
	mkdir -p build/gds
	$(PYTHON) layout/okadrop_core.py $@

lvs-netlist: $(LVSNET)

$(LVSNET): tools/mklvs.py $(wildcard cells/*.spice)
	$(PYTHON) tools/mklvs.py $@

layout-png: $(GDS)
	$(PYTHON) tools/layout_png.py $(GDS) docs/okadrop_core_layout.png

link: generated gds
	$(SIGNOFF) sim $(CONFIG) link_prbs --corner tt

# BENCH=name CORNER=tt: one bench at one corner while designing.
sim: generated gds
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# The Python modules that the tests, the model and the plots import, installed where missing
# (.ci/run calls this too; the klayout module comes with the machine).
PYDEPS := pytest numpy matplotlib

pydeps:
	@for m in $(PYDEPS); do $(PYTHON) -c "import $$m" 2>/dev/null || $(PYTHON) -m pip install -q $$m || exit 1; done

test: generated pydeps
	$(PYTHON) -m pytest -q tests

# Every MOSFET geometry of the cells against the kit's model bins, model checks on, at each
# corner of the locked limits (signoff's ngspice runs with those checks off).
bincheck:
	$(PYTHON) tools/bincheck.py --limits signoff/okadrop.limits.toml cells/*.spice

signoff: generated gds
	$(SIGNOFF) run $(CONFIG)

# tx_tau, schmitt_dc, amp_dc, rx_sens, link_edges and link_prbs (nominal devices) at the
# crossings of crossings/okadrop_crossings.toml and at ss_cold and ff_hot beside them, J cores
# (default 2), never stopping at a failure; build/crossings/summary.txt lists every bench x
# corner. Not in CI.
J ?= 2
crossings: generated gds
	SIGNOFF=$(SIGNOFF) J=$(J) sh crossings/run.sh

# The drawn core's receiver rows at the crossings, outside CI: rx_sens (30 mV and 20 mV pulses
# at the core's pins) with 20 fixed-seed samples at the two low-supply crossings, and the drawn
# core's eye (link_eye, nominal devices) at every crossing. Results in build/crossings-drawn/.
crossings-drawn: generated gds
	SIGNOFF=$(SIGNOFF) J=$(J) SAMPLES=20 BENCHES=rx_sens CORNERS="ss_hot_1v62 tt_cold_1v62" \
	  OUT=build/crossings-drawn/rx_sens sh crossings/run.sh
	SIGNOFF=$(SIGNOFF) J=$(J) CONFIG=crossings/okadrop_core_crossings.toml BENCHES=link_eye \
	  CORNERS="ff_hot_1v62 ss_cold_rclow ff_hot_rchigh ss_hot_1v62 tt_cold_1v62" \
	  OUT=build/crossings-drawn/link_eye sh crossings/run.sh

# The model bench alone at one corner (it also runs in `make signoff` and CI, at every corner).
model: generated gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(or $(CORNER),tt)

# PRBS15 through the model at the three corners (model/okadrop_model_long.toml, outside CI:
# about 10 minutes on 3 cores), then its table into docs/datasheet.md, failures too.
model-long: generated gds
	$(SIGNOFF) sim model/okadrop_model_long.toml model_long --corner tt,ss_cold,ff_hot -j 3 \
	  || echo "model-long: signoff sim reported a failure; the table records what ran"
	$(PYTHON) tools/datasheet_long.py

# The datasheet's own runs (side configurations under datasheet/, outside CI; about 40 minutes
# on 3 cores) and the model bench at the three corners, then the plots. The usable tau range's
# ends at 500 Mb/s (TAU_SLOW_corner, with 0.3 uA) are each run through link_prbs in a folder of
# its own (datasheet/tx_results.md: how the slow ends were found from tx_energy's widths).
TAU_SLOW_tt := 0.065u
TAU_SLOW_ss_cold := 0.085u
TAU_SLOW_ff_hot := 0.055u
datasheet-runs: generated gds
	$(SIGNOFF) sim datasheet/okadrop_rx.toml dec_curve --corner tt,ss_cold,ff_hot -j 2
	$(SIGNOFF) sim datasheet/okadrop_rx.toml link_wave --corner tt
	$(SIGNOFF) sim datasheet/okadrop_tx.toml tx_energy --corner tt,ss_cold,ff_hot -j 3
	$(SIGNOFF) sim datasheet/okadrop_tx.toml cml_ref --corner tt,ss_cold,ff_hot -j 3
	$(SIGNOFF) sim datasheet/okadrop_tx.toml link_prbs --corner tt,ss_cold,ff_hot --at itau_link=0.3u \
	  --samples 0 -j 3 --out build/signoff/okadrop_tx.sim.link_prbs_fast
	$(foreach c,tt ss_cold ff_hot,$(SIGNOFF) sim datasheet/okadrop_tx.toml link_prbs --corner $(c) \
	  --at itau_link=$(TAU_SLOW_$(c)) --samples 0 --out build/signoff/okadrop_tx.sim.link_prbs_slow_$(c) &&) true
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3
	$(MAKE) plots

plots: pydeps
	$(PYTHON) tools/plot_rx.py
	$(PYTHON) tools/plot_tx.py --run "signoff sim datasheet/okadrop_tx.toml tx_energy --corner tt,ss_cold,ff_hot, commit $$(git rev-parse --short HEAD)"
	$(PYTHON) tools/plot_eye.py --label "signoff sim signoff/okadrop.toml model --corner tt,ss_cold,ff_hot, commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build
