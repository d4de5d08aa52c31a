# AMBL: the user's interface. Each target does one thing and prints what it found.
# Corners come from signoff/ambl.limits.toml (tt ss ss_cold ff ff_hot); tt by default.
CORNER ?= tt
PYTHON ?= python3
CORNERS := $(shell $(PYTHON) -c "from ambl import corners; print(' '.join(corners.corners()))")

.PHONY: help deps lane channel budget train tx crossed wireload test pytest signoff pending ser2 sizing check-corner

help:
	@echo "make lane CORNER=tt      PRBS7 through the transistor slice and interposer: bits sent, compared, errors"
	@echo "make channel CORNER=tt   the interposer bench: loss at 6.4 GHz, crosstalk a neighbour"
	@echo "make budget CORNER=ss    the model's eye with its timing and voltage budgets at 1e-12"
	@echo "make train CORNER=tt     calibration and eye training in cocotb against the model: codes, time"
	@echo "make tx CORNER=ss        transmit chain jitter at dq: edge spread, lone bits, ideal-source bound"
	@echo "make crossed             every block's shortest bench at the crossed corners (outside CI, hours)"
	@echo "make test                pytest, then signoff run signoff/ambl.toml, then the pending list"
	@echo "make ser2                synthesise rtl/ser2.sv to kit cells (spice/gen/ser2.sp)"
	@echo "make sizing              regenerate the gm/ID and delay tables (sizing/)"
	@echo "corners: $(CORNERS)"

# Python packages: installed where one is missing, so a first run needs nothing but Python
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, xdist, cocotb, cocotb_tools" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': the corners are $(CORNERS)" >&2; exit 2;; esac

lane: deps check-corner
	$(PYTHON) benches/lane.py --corner $(CORNER)

channel: deps check-corner
	$(PYTHON) benches/channel.py --corner $(CORNER)

budget: deps check-corner
	$(PYTHON) -m ambl.budgets --corner $(CORNER)

train: deps check-corner
	$(PYTHON) benches/lane.py --corner $(CORNER) --stop-before-deck

tx: deps check-corner
	$(PYTHON) benches/blocks/tx.py --corner $(CORNER)

crossed: deps
	$(PYTHON) benches/crossed.py

wireload:
	@echo "make $@: not built yet; it stands on the pending list (signoff/pending)" >&2; exit 2

ser2:
	mkdir -p build/ser2 && ln -sfn $(FLOW_HOME)/platforms/asap7/lib/NLDM build/ser2/lib
	yosys -q -l build/ser2/yosys.log -s rtl/ser2.ys
	$(PYTHON) scripts/gen_ser2.py build/ser2/ser2.spice build/ser2/cells.v -o spice/gen/ser2.sp

sizing: deps
	$(PYTHON) sizing/sweep.py

pytest: deps
	$(PYTHON) -m pytest -n 4

signoff:
	signoff run signoff/ambl.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: pytest signoff pending
