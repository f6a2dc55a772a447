# finedelay: `make library` builds every cell's views; `make test` is what CI runs.
# Both set up their own Python environment in .venv on first use.

PYTHON    ?= python3
VENV      := .venv
PY        := $(VENV)/bin/python
# Run the package from this tree: the editable install names its source by absolute path,
# which would make a patched copy of the project run the original.
FINEDELAY := env PYTHONPATH=$(CURDIR)/src $(PY) -m finedelay.cli
CONFIG    := signoff/finedelay.toml
TOOLS     := signoff magic netgen ngspice klayout sta iverilog vvp openroad
STAGE     := tools/stage
CORNERS   := typ_1p20V_25C slow_1p08V_125C
# Library cells by name: the configuration also lists the routed checker, extracted by sign-off
CELLS     := $(basename $(notdir $(wildcard cells/*.toml)))
# Kit cells that the area report measures beside ours
KIT_CELLS := sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 \
             sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1 sg13g2_dfrbpq_1

.PHONY: library test pytest gds extract char views report commit-views signoff tools clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# A cell's layout and LEF, remade when its schematic, recipe or the generator changes
GENERATOR := $(wildcard src/finedelay/*.py src/finedelay/pcells/*.py src/finedelay/*.toml)
GDS       := $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice cells/%.toml $(GENERATOR) $(VENV)/.installed
	$(FINEDELAY) build $*

# The main job: GDS, LEF, extraction, Liberty at both corners and Verilog under build/
library: tools $(VENV)/.installed $(GDS)
	signoff extract $(CONFIG) $(CELLS)
	$(foreach corner,$(CORNERS),$(FINEDELAY) char --corner $(corner) &&) true
	$(FINEDELAY) views

gds: $(GDS)

tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

pytest: $(VENV)/.installed
	$(PY) -m pytest -q

extract: tools gds
	signoff extract $(CONFIG) $(CELLS)

char: extract
	$(foreach corner,$(CORNERS),$(FINEDELAY) char --corner $(corner) &&) true

views: $(VENV)/.installed
	$(FINEDELAY) views

# The area report beside the kit's cells, from the committed Liberty
report: extract
	signoff extract $(CONFIG) $(KIT_CELLS)
	$(FINEDELAY) report

# The flip-flop's setup, push-out, T_DQ sweep, race margin and chain, from the committed Liberty;
# not part of test
.PHONY: flop-report
flop-report: tools build/gds/fd_dfftgk_1.gds $(VENV)/.installed
	signoff extract $(CONFIG) fd_dfftgk_1 sg13g2_dfrbpq_1
	$(FINEDELAY) flop-report

# Copy the rebuilt views over the committed ones, which [[rebuilt]] holds equal
commit-views:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

signoff: tools
	signoff run $(CONFIG)

# CI's command: each stage prints its time; signoff FAIL or ERROR fails the run.
test: $(VENV)/.installed tools
	$(STAGE) pytest $(PY) -m pytest -q
	$(STAGE) build $(MAKE) --no-print-directory gds
	$(STAGE) tgate $(MAKE) --no-print-directory tgate
	$(STAGE) extract signoff extract $(CONFIG) $(CELLS)
	$(STAGE) char sh -c '$(foreach corner,$(CORNERS),$(FINEDELAY) char --corner $(corner) &&) true'
	$(STAGE) views $(FINEDELAY) views
	$(STAGE) checker $(MAKE) --no-print-directory checker-icarus
	$(STAGE) route $(MAKE) --no-print-directory checker-route
	$(STAGE) report sh -c 'signoff extract $(CONFIG) $(KIT_CELLS) && $(FINEDELAY) report --out build/reports/area.md'
	$(STAGE) signoff signoff run $(CONFIG)
	@echo "== open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# Hold-repair study in OpenROAD, from the committed lef/ and lib/; not part of test.
# Its user-like ORFS runs name the GDS of every cell.
.PHONY: hold-repair
hold-repair: gds $(VENV)/.installed
	HOLD_PYTHON=$(PY) study/hold_repair/run.sh

# The one-TG-column test cell, drawn by the assembler, in the kit's drawn checks
.PHONY: tgate
tgate: $(VENV)/.installed tools
	rm -rf build/tgate && mkdir -p build/tgate/cells
	cp tests/cases/assemble/fd_tg1_t.spice tests/cases/assemble/fd_tg1_t.toml build/tgate/cells/
	$(FINEDELAY) build --root build/tgate --out build/tgate
	signoff run tests/cases/tgate/tgate.toml --only drc,abutment,lvs,lef,original

# Checker block: OpenSTA period rules, then Icarus at both periods and corners
.PHONY: checker-icarus
checker-icarus: $(VENV)/.installed
	$(PY) block/checker/run.py timing
	$(PY) block/checker/run.py icarus

# The checker block through ORFS as written, with its schematic from the RTL
.PHONY: checker-route
checker-route: gds
	CHECKER_PYTHON=$(PY) block/checker/flow/run.sh
	$(PY) block/checker/run.py icarus --netlist build/checker/route/6_final.v \
	  --spef build/checker/route/6_final.spef

clean:
	rm -rf build
