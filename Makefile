# finedelay: `make library` builds every cell's views; `make test` is what CI runs.
# Both set up their own Python environment in .venv on first use.

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
FINEDELAY := $(VENV)/bin/finedelay
CONFIG   := signoff/finedelay.toml
TOOLS    := signoff magic netgen ngspice klayout
STAGE    := tools/stage

.PHONY: library test pytest gds extract signoff tools clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# The main job: GDS and LEF of every cell under build/.
library: $(VENV)/.installed
	$(FINEDELAY) build

gds: library

tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

pytest: $(VENV)/.installed
	$(PY) -m pytest -q

extract: tools library
	signoff extract $(CONFIG)

signoff: tools
	signoff run $(CONFIG)

# CI's command: each stage prints its time; signoff FAIL or ERROR fails the run.
test: $(VENV)/.installed tools
	$(STAGE) pytest $(PY) -m pytest -q
	$(STAGE) build $(FINEDELAY) build
	$(STAGE) extract signoff extract $(CONFIG)
	$(STAGE) signoff signoff run $(CONFIG)
	@echo "== open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
