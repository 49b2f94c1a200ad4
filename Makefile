PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all gmid test run signoff

all: gmid

gmid:
	$(PYTHON) tools/gmid/gmid.py build --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

# run the whole regulator at tt and print its tracking error
run:
	$(SIGNOFF) sim signoff/protrack.toml track --corner tt --samples 0 --at refpos=0,0.25,0.5,0.75,1

signoff:
	$(SIGNOFF) run signoff/protrack.toml
