# okadrop: build, test and sign-off entry points.
#   make link     the main job: the whole link at typical (link_prbs, transistors)
#   make test     the project's own tests (measurement code, generators, bin check)
#   make bincheck every cell's MOSFET geometries against the kit's model bins
#   make signoff  the whole sign-off, as CI runs it (long: start it in the background)
#   make crossings each block's shortest bench at the specification's crossings, outside CI
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/okadrop.toml

GENERATED := line/okadrop_line.spice benches/lib/okadrop_patterns.spice

.PHONY: all generated check-generated link test bincheck signoff sim crossings clean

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

link: generated
	$(SIGNOFF) sim $(CONFIG) link_prbs --corner tt

# BENCH=name CORNER=tt: one bench at one corner while designing.
sim: generated
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

test: generated
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# Every MOSFET geometry of the cells against the kit's model bins, model checks on, at each
# corner of the locked limits (signoff's ngspice runs with those checks off).
bincheck:
	$(PYTHON) tools/bincheck.py --limits signoff/okadrop.limits.toml cells/*.spice

signoff: generated
	$(SIGNOFF) run $(CONFIG)

# tx_tau, schmitt_dc, amp_dc, rx_sens, link_edges and link_prbs (nominal devices) at the
# crossings of crossings/okadrop_crossings.toml and at ss_cold and ff_hot beside them, J cores
# (default 2), never stopping at a failure; build/crossings/summary.txt lists every bench x
# corner. Not in CI.
J ?= 2
crossings: generated
	SIGNOFF=$(SIGNOFF) J=$(J) sh crossings/run.sh

clean:
	rm -rf build
