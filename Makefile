# kolmad: make loop runs the transistor loop at tt, make check runs the tests and the sign-off

CORNER ?= tt
N ?= 16
PRESET ?= fast
SEED ?= 1
VENV := build/venv
PYTHON := $(VENV)/bin/python
export CORNER N PRESET

.PHONY: all setup tables line loop capture counter detector skew divider mismatch offset model logic parasitics \
	test check pnr noise wireload datasheet clean

all: loop

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

setup: $(PYTHON)

tables: $(PYTHON)
	$(PYTHON) tools/tables.py

line: $(PYTHON)
	$(PYTHON) benches/line.py --full

loop: $(PYTHON)
	$(PYTHON) benches/loop.py --ratio $(N) --preset $(PRESET)

capture: $(PYTHON)
	$(PYTHON) benches/capture.py

counter: $(PYTHON)
	$(PYTHON) benches/counter.py

detector: $(PYTHON)
	$(PYTHON) benches/detector.py

skew: $(PYTHON)
	$(PYTHON) benches/skew.py

divider: $(PYTHON)
	$(PYTHON) benches/divider.py

mismatch: $(PYTHON)
	$(PYTHON) benches/mismatch.py

# every fine step of one seed, against the carry-type argument
mismatch-full: $(PYTHON)
	$(PYTHON) benches/mismatch.py --full $(SEED)

offset: $(PYTHON)
	$(PYTHON) benches/offset.py

# the hand-written cells beside the kit's extracted cells at CORNER
parasitics: $(PYTHON)
	$(PYTHON) benches/parasitics.py

# fit the model at CORNER from its block runs, write tests/cases/model_CORNER.toml,
# run the loop bench and plot the model's settling on the transistors'
model: $(PYTHON)
	$(PYTHON) benches/model_bench.py --write
	$(PYTHON) benches/loop.py --ratio 16 --trace build/$(CORNER)/loop_trace.json
	$(PYTHON) tools/plot_settling.py build/$(CORNER)/loop_trace.json doc/plots/settling_$(CORNER).png

logic: $(PYTHON)
	$(PYTHON) benches/logic.py

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# unit tests first, then the whole sign-off; exit 1 on SIGNOFF FAIL, 2 on ERROR
check: test
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/kolmad.toml

# every bench at 1x and 2x wires and the crossings, one thread a run on the cores given
# (outside CI); writes doc/wireload.md
wireload: $(PYTHON)
	PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) tools/wireload.py

pnr noise datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"
	@exit 1

clean:
	rm -rf build
