# kolmad: make loop runs the transistor loop at tt, make check runs the tests and the sign-off

CORNER ?= tt
N ?= 16
PRESET ?= fast
VENV := build/venv
PYTHON := $(VENV)/bin/python
export CORNER N PRESET

.PHONY: all setup tables line loop capture counter detector test check model logic pnr noise wireload datasheet clean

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

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# unit tests first, then the whole sign-off; exit 1 on SIGNOFF FAIL, 2 on ERROR
check: test
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/kolmad.toml

model logic pnr noise wireload datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"
	@exit 1

clean:
	rm -rf build
