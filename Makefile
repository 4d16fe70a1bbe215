# tinyrailwatch make targets

CONFIG   := signoff/tinyrailwatch.toml
VENV     := build/venv
PACKAGES := numpy scipy matplotlib pytest gdstk
PYTHON   ?= python3

# the project's Python packages live in a venv of the checkout once make setup has run
export PATH := $(abspath $(VENV))/bin:$(PATH)
BENCHES  := ramp drop bgloop idd cycle step dip bgtemp bgstart biascell ampol divider compdelay timer
CORNERS  := tt slow fast
DEVICES  := nmos pmos

DEV    ?=
L      ?=
BENCH  ?=
CORNER ?= tt
TEMP   ?=

.PHONY: help setup tables sim cycle check test signoff layout model datasheet

help:
	@echo "make setup                              Python packages into $(VENV)"
	@echo "make tables DEV=nmos|pmos L=<length>   gm/ID, gm/gds and ft table of sg13_hv"
	@echo "make sim BENCH=<bench> CORNER=tt|slow|fast [TEMP=<C>]"
	@echo "make cycle                              power cycle of the whole monitor at typical"
	@echo "make check                              pytest, then the whole sign-off run"

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PACKAGES)

tables:
	@case " $(DEVICES) " in *" $(DEV) "*) ;; *) echo "make tables: DEV='$(DEV)' is not one of: $(DEVICES)" >&2; exit 2;; esac
	@if [ -z "$(L)" ]; then echo "make tables: give a length, as in L=1u" >&2; exit 2; fi
	$(PYTHON) scripts/gmid_tables.py --dev $(DEV) --l $(L)

sim:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "make sim: BENCH='$(BENCH)' is not one of: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: CORNER='$(CORNER)' is not one of: $(CORNERS)" >&2; exit 2;; esac
	@case "$(TEMP)" in "") ;; *[!0-9.-]*|-|.) echo "make sim: TEMP='$(TEMP)' is not a temperature in C" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --samples 0

cycle:
	signoff sim $(CONFIG) cycle --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1
