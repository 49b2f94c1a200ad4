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

# model records outside CI: PSRR and noise at every corner, gm at every crossing
.PHONY: records
records:
	$(PYTHON) model/records.py

# thermal noise of one kit resistor in .noise, against 4kTR
.PHONY: rppd-noise
rppd-noise:
	mkdir -p build/rppd_noise
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/rppd_noise/
	echo "set num_threads=1" >> build/rppd_noise/.spiceinit
	cd build/rppd_noise && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/model/decks/rppd_noise.sp | tee run.log | grep " = "

# the datasheet's curves from the last sign-off run
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/protrack doc/img

# CPU time of each bench in the last sign-off run, written into the long records
.PHONY: bench-times
bench-times:
	$(PYTHON) tools/benchtime/benchtime.py build/signoff/protrack --rst doc/records.rst

# the row table of the last sign-off run, for the README (Markdown) and the datasheet (RST)
.PHONY: row-table
row-table:
	$(PYTHON) tools/rowtable/rowtable.py . protrack
	$(PYTHON) tools/rowtable/rowtable.py . protrack --rst
