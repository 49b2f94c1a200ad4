PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff

.PHONY: all gmid test run signoff layout layout-png

all: gmid layout

gmid:
	$(PYTHON) tools/gmid/gmid.py build --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

# run the whole regulator at tt and print its tracking error
run:
	$(SIGNOFF) sim signoff/protrack.toml track --corner tt --samples 0 --at refpos=0,0.25,0.5,0.75,1

signoff:
	$(SIGNOFF) run signoff/protrack.toml

# draw the input stage; PYTHON_EXE is the KLayout interpreter, with gdstk installed
layout:
	$(PYTHON_EXE) layout/pt_cgm.py

layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# measure LU.b and the wide-line spacing rules on the drawn input stage
.PHONY: kitrules
kitrules:
	$(PYTHON) tools/kitrules/kitrules.py build/layout/pt_cgm.gds --top pt_cgm

# run the whole regulator's benches at the crossing corners, outside CI
.PHONY: crossings
crossings:
	$(PYTHON) crossings/run.py
