# aardvark-sizer flow

PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON = $(VENV)/bin/python
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = ota ctia
GMID_TT = build/gmid/gmid_tt.csv
# signoff processes at a time for ctia-rc, and its corners (default: every corner of the specification)
JOBS ?= 2
CORNERS ?=

.PHONY: all venv budget tables size netlists noise check check-dac layout signoff ctia-rc test clean

all: budget tables check signoff check-dac

# python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# channel budget and gm/ID tables
budget: venv
	$(PYTHON) -m aardvark_sizer.cli budget

tables: venv
	$(PYTHON) -m aardvark_sizer.cli tables

# tables for the sizer, the check and the tests, built when missing or when their generator changes
$(GMID_TT): aardvark_sizer/tables.py | venv
	$(PYTHON) -m aardvark_sizer.cli tables

# cell netlists
netlists: venv
	$(PYTHON) -m aardvark_sizer.cli netlists

# amplifier, integrator, DAC and comparator sizing, and the amplifier's predictions against ngspice
size: $(GMID_TT)
	$(PYTHON) -m aardvark_sizer.cli size ota
	$(PYTHON) -m aardvark_sizer.cli size ctia
	$(PYTHON) -m aardvark_sizer.cli size dac7
	$(PYTHON) -m aardvark_sizer.cli size comparator

# testbench noise sources of a decision, from .noise of the channel
noise: netlists
	$(PYTHON) -m aardvark_sizer.cli noise

check: netlists $(GMID_TT)
	$(PYTHON) -m aardvark_sizer.cli check ota

# the DAC sizing's predictions against the last sign-off run
check-dac: venv
	$(PYTHON) -m aardvark_sizer.cli check dac7

# layouts
# A generator that stops prints one line tagged "CELL: error:" and exits with 1, and the rule
# prints that line from the log. Any other failure prints the log's end.
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl sizes/%.json
	mkdir -p build/gds build/magic/$*
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > build/magic/$*/magic.log 2>&1 \
		|| { grep '^$*: error: ' build/magic/$*/magic.log || tail -n 30 build/magic/$*/magic.log; exit 1; }
	test -s $@ || { echo "$*: no $@ written, see build/magic/$*/magic.log"; exit 1; }

# rebuild the integrator whenever the amplifier it places changes
build/gds/ctia.gds: build/gds/ota.gds

# sign-off
signoff: netlists layout
	signoff run signoff/frontend.toml

# ctia_transfer with c and rc extraction of ctia, about 15 minutes for each rc corner, never in CI
ctia-rc: netlists layout
	$(PYTHON) -m aardvark_sizer.ctia_rc run --jobs $(JOBS) --command "make ctia-rc JOBS=$(JOBS)$(if $(CORNERS), CORNERS=$(CORNERS))"$(if $(CORNERS), --corners $(CORNERS))
	$(PYTHON) -m aardvark_sizer.ctia_rc table

test: netlists $(GMID_TT)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
