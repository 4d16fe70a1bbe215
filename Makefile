# tinyrailwatch make targets

CONFIG   := signoff/tinyrailwatch.toml
VENV     := build/venv
PACKAGES := numpy scipy matplotlib pytest gdstk klayout
PYTHON   ?= python3

# the project's Python packages live in a venv of the checkout once make setup has run
export PATH := $(abspath $(VENV))/bin:$(PATH)
BENCHES  := ramp thresh mr brownout drop bgloop idd cycle step dip bgtemp bgstart biascell ampol divider compdelay timer mrin model
CORNERS  := tt slow fast
DEVICES  := nmos pmos
DRAWN    := bg_core bg_amp bias rail_div comp mr_in
# drawn blocks with npn13G2 units, whose extracted netlist gets selft = 0
HBT_DRAWN := bg_core
# drawn blocks of rhigh units, whose extracted netlist loses Magic's floating body nets
RHIGH_DRAWN := rail_div
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

DEV    ?=
L      ?=
BENCH  ?=
CORNER ?= tt
TEMP   ?=

.PHONY: help setup tables sim cycle check test signoff layout layout-plots model model-sweeps datasheet tools crossings mismatch

help:
	@echo "make setup                              Python packages into $(VENV)"
	@echo "make tables DEV=nmos|pmos L=<length>   gm/ID, gm/gds and ft table of sg13_hv"
	@echo "make sim BENCH=<bench> CORNER=tt|slow|fast [TEMP=<C>]"
	@echo "make cycle                              power cycle of the whole monitor at typical"
	@echo "make layout                             draw $(DRAWN), kit DRC and LVS, extraction, own rules"
	@echo "make layout-plots                       PNG of each drawn block into doc/"
	@echo "make crossings                          block benches and the cold ramp at the range crossings"
	@echo "make mismatch                           30 mismatch samples of the ramp bench at slow and fast"
	@echo "make model [PARAMS=<file>]              fit the Verilog-A model at each corner, check it, compile with OpenVAF"
	@echo "make model-sweeps                       model records: vfall over -40..125 C and after 10 ms, 100 ms ramps"
	@echo "make datasheet                          doc/datasheet.md and its plots from make check's run and the model records"
	@echo "make check                              pytest, layout, then signoff run on each configuration"

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PACKAGES)

tables:
	@case " $(DEVICES) " in *" $(DEV) "*) ;; *) echo "make tables: DEV='$(DEV)' is not one of: $(DEVICES)" >&2; exit 2;; esac
	@if [ -z "$(L)" ]; then echo "make tables: give a length, as in L=1u" >&2; exit 2; fi
	$(PYTHON) tables/gmid_tables.py --dev $(DEV) --l $(L)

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
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test layout signoff

# drawn blocks: GDS from the gdstk script, the kit's DRC and LVS, extraction with
# selft = 0 kept on the HBTs and rhigh bodies removed, then our own LU.b and wide-metal
# spacing measure
tools:
	@command -v signoff >/dev/null || { echo "make layout: the signoff command is not installed" >&2; exit 2; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make layout: no ihp-sg13g2 kit under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 2; }
	@test -x "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE='$(PYTHON_EXE)' is not a Python with the klayout module" >&2; exit 2; }
	@command -v klayout >/dev/null || { echo "make layout: klayout is not installed" >&2; exit 2; }

layout: tools
	@for block in $(DRAWN); do \
	  echo "layout $$block"; \
	  $(PYTHON) layout/$$block.py && \
	  $(PYTHON) layout/check.py $$block && \
	  signoff extract signoff/drawn.toml $$block && \
	  { case " $(HBT_DRAWN) " in *" $$block "*) $(PYTHON) layout/extracted.py $$block;; esac; } && \
	  { case " $(RHIGH_DRAWN) " in *" $$block "*) $(PYTHON) layout/extracted.py --no-bodies $$block;; esac; } \
	  || exit 1; \
	done
	$(PYTHON) layout/layout_rules.py $(DRAWN:%=build/layout/%.gds)

layout-plots: tools
	@for block in $(DRAWN); do $(PYTHON_EXE) layout/layout_png.py $$block || exit 1; done

# crossings of the ranges, outside CI: each block's shortest bench, and the 5 us cold ramp at
# the crossing's own temperature
CROSSINGS       := ss_hot:125 ff_cold:-40 ff_low:125 ss_high:-40 ss_bcs:-40 ff_wcs:125
CROSS_BENCHES   := biascell bgtemp ampol bgloop bgstart divider compdelay timer mrin drop

crossings:
	@for entry in $(CROSSINGS); do \
	  corner=$${entry%%:*}; temp=$${entry#*:}; \
	  signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner || exit 1; \
	  signoff sim crossings/crossings.toml ramp --corner $$corner --samples 0 \
	    --at temp=$$temp --at tramp=5e-6 --out build/crossings/$$corner-ramp || exit 1; \
	done

# the 30-sample mismatch run of the ramp bench at the slow and fast corners, outside CI
mismatch:
	@for corner in slow fast; do \
	  signoff sim $(CONFIG) ramp --corner $$corner --samples 30 --out build/mismatch/$$corner || exit 1; \
	done

# the Verilog-A model: at each corner, bench model's block decks and fit without its falling ramps
# (the row model_vfall is left unmeasured there, so signoff's verdict is not the test: the fitted
# parameter file is), each file checked into build/model/CORNER.params, then OpenVAF.
# PARAMS=<file> checks that parameter file and compiles, without the fits.
PARAMS ?=
model:
	@command -v openvaf >/dev/null || { echo "make model: openvaf is not installed; it compiles model/tinyrailwatch.va" >&2; exit 2; }
	@mkdir -p build/model
ifeq ($(PARAMS),)
	@command -v signoff >/dev/null || { echo "make model: the signoff command is not installed" >&2; exit 2; }
	@for corner in $(CORNERS); do \
	  echo "model fit at $$corner"; rm -rf build/model/fit-$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --at fit_only=1 --out build/model/fit-$$corner \
	    >build/model/fit-$$corner.log 2>&1; \
	  $(PYTHON) model/model_bench.py collect build/model/fit-$$corner build/model/$$corner \
	    || { echo "make model: no fit at $$corner; see build/model/fit-$$corner.log" >&2; exit 1; }; \
	done
	$(PYTHON) model/model_fit.py check $(CORNERS:%=build/model/%.params)
else
	$(PYTHON) model/model_fit.py check $(PARAMS)
endif
	openvaf model/tinyrailwatch.va -o build/model/tinyrailwatch.osdi

# records of the fitted model, too long for CI: vfall from -40 to 125 C in 5 C steps, and after
# 500 us, 10 ms and 100 ms cold ramps, at each corner, into build/model/sweeps/CORNER.csv
model-sweeps: model
	@for corner in $(CORNERS); do \
	  $(PYTHON) model/model_bench.py sweeps --corner $$corner --params build/model/$$corner.params \
	    --header build/model/$$corner.header.spice --osdi build/model/tinyrailwatch.osdi --out build/model/sweeps || exit 1; \
	done

# the datasheet from recorded results: the sign-off run that make check leaves in
# build/signoff/tinyrailwatch (made on the checkout's HEAD) and the model's records, which it
# makes first where they are missing or older than the model's sources; the plots go beside
# it in doc/
SWEEPS := $(CORNERS:%=build/model/sweeps/%.csv)

# remade when the model, its bench or any block is newer than the records
$(SWEEPS) &: model/tinyrailwatch.va model/model_bench.py model/model_fit.py $(wildcard ip/*.sp)
	$(MAKE) model-sweeps

datasheet: $(SWEEPS)
	@test -f build/signoff/tinyrailwatch/report.json || { echo "make datasheet: no sign-off run in build/signoff/tinyrailwatch; run make check first" >&2; exit 2; }
	$(PYTHON) doc/datasheet.py
