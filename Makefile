SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# the kit comes from the environment; only clean runs without it
ifeq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
else ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_MODELS := $(CELLS)/verilog/sg13g2_stdcell.v $(CELLS)/verilog/sg13g2_udp.v
PYTHON ?= python3

.PHONY: all test adc-dc split-check trim-drift crossings synth test-rtl test-gate cosim model layout layout-rules plots clean

all: synth cosim model layout

synth: build/synth/sar_ctrl.sp

build/synth/sar_ctrl.v: rtl/sar_ctrl.sv tools/synth.ys
	mkdir -p build/synth
	ln -sfn $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/stdcell_typ.lib
	test -f build/synth/stdcell_typ.lib || { echo "no typical Liberty file under $(CELLS)/lib"; exit 1; }
	yosys -q -l build/synth/yosys.log tools/synth.ys

# yosys writes the json beside the verilog
build/synth/sar_ctrl.json: build/synth/sar_ctrl.v ;

build/synth/sar_ctrl.sp: build/synth/sar_ctrl.json tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py $< $@ --cells $(CELLS)/spice/sg13g2_stdcell.spice

# the self-checking bench around the real-number model and the reset test, on the rtl or on the gates
test-rtl:
	mkdir -p build/rtl
	$(PYTHON) benches/logic.py --controller rtl --out build/rtl | tee build/rtl/logic.log
	grep -q '^failures = 0$$' build/rtl/logic.log
	grep -q '^reset_unknown_outputs = 0$$' build/rtl/logic.log

test-gate: build/synth/sar_ctrl.v
	mkdir -p build/gate
	$(PYTHON) benches/logic.py --controller gate --out build/gate | tee build/gate/logic.log
	grep -q '^failures = 0$$' build/gate/logic.log
	grep -q '^reset_unknown_outputs = 0$$' build/gate/logic.log

# d_cosim reads the time unit of the top module, and the netlist has none of its own
cosim: build/cosim/sar_ctrl.vvp

build/cosim/sar_ctrl.vvp: build/synth/sar_ctrl.v
	mkdir -p build/cosim
	echo '`timescale 1ns / 10ps' > build/cosim/timescale.v
	iverilog -g2012 -s sar_ctrl -o $@ \
		build/cosim/timescale.v build/synth/sar_ctrl.v $(CELL_MODELS) 2> build/cosim/iverilog.log \
		|| { cat build/cosim/iverilog.log; exit 1; }

# the real-number model around the controller's rtl, compiled once; each run reads its own parameters
MODEL_SOURCES := model/model_parameters.sv model/bit_driver.sv model/sar_cdac.sv model/trim_array.sv \
	model/comparator.sv model/shale_split.sv rtl/sar_ctrl.sv benches/model_record.sv

model: build/model/model_record

build/model/model_record: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing -Wno-fatal --top-module model_record --Mdir build/model/obj \
		-o ../model_record $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { cat build/model/verilator.log; exit 1; }

# the split array, drawn from the kit's cap_cmim PCells; the schematic typed out beside it is
# compared with the committed one by signoff/sar_cdac.toml
layout: build/layout/sar_cdac.gds build/layout/sar_cdac.sp

build/layout/sar_cdac.gds: layout/sar_cdac.py tools/write_sar_cdac.py
	mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/sar_cdac.py $@

build/layout/sar_cdac.sp: tools/write_sar_cdac.py
	mkdir -p build/layout
	$(PYTHON) tools/write_sar_cdac.py $@

# latch-up tie distance (LU.b) and wide-metal spacing, measured on the drawn array
layout-rules: build/layout/sar_cdac.gds
	$(PYTHON) tools/layout_rules.py $< --cell sar_cdac

# datasheet plots: DNL, INL and spectrum from a model run, trimmed offset from a comparator_trim run, and the layout
plots: layout
	@test -n "$(MODEL_RUN)" -a -n "$(OFFSET_RUN)" || { echo "make plots needs MODEL_RUN=DIR and OFFSET_RUN=DIR"; exit 1; }
	$(PYTHON) tools/datasheet_plots.py $(MODEL_RUN) --only linearity spectrum --out doc/plots
	$(PYTHON) tools/datasheet_plots.py $(OFFSET_RUN) --only offset --out doc/plots
	$${PYTHON_EXE:-python3} tools/layout_plot.py build/layout/sar_cdac.gds doc/plots/sar_cdac_layout.png

clean:
	rm -rf build

# the main job: the whole converter at the typical corner, reset, calibration and eight DC conversions,
# with the controller deck for power and the model beside it
adc-dc: synth cosim model layout
	signoff sim signoff/shale_split.toml adc_dc --corner tt

# the two power decks against the whole circuit over five calibration cycles; signoff reports the
# bench's rows as not measured, since only the check's figures are printed
split-check: synth cosim layout
	mkdir -p build/split-check
	{ signoff sim signoff/shale_split.toml adc_dc --corner tt -D power=split --out build/split-check/run || true; } \
		| tee build/split-check/result.log
	$(PYTHON) -c 'import re, sys; text = open("build/split-check/result.log").read(); \
		found = re.search(r"split_difference_pct\D*?(-?[0-9.]+)", text); \
		sys.exit(0 if found and abs(float(found.group(1))) <= 1.0 else "split check: no figure, or more than 1 % apart")'

# trim word held across the temperature range, the rows' 20 mismatch samples at the process and supply
# of one corner (CORNER=tt, slow_cold or fast_hot)
# A held run prints no figure of comparator_trim's own rows, so signoff exits non-zero on each
# direction; both directions run, and the held figures are read from their tables.
CORNER ?= tt

trim-drift:
	status=0; \
	signoff sim signoff/shale_split.toml comparator_trim --corner $(CORNER) --samples 20 -j 2 --at temp=85 \
		-D hold=--hold-from=-20 --out build/trim-drift/$(CORNER)/warmed || status=1; \
	signoff sim signoff/shale_split.toml comparator_trim --corner $(CORNER) --samples 20 -j 2 --at temp=-20 \
		-D hold=--hold-from=85 --out build/trim-drift/$(CORNER)/cooled || status=1; \
	exit $$status

# the short benches at the crossings of benches/crossings.toml and at slow_cold, outside CI; five
# mismatch samples of comparator_trim at each (note "Crossings of process, temperature, supply and passives")
CROSSING_CORNERS := slow_cold,ff_low,ff_wcs,ss_bcs
CROSSING_BENCHES := top_switch bit_driver sample_switch comparator_trim

crossings: layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 5 -j 2 \
		--out build/crossings | tee build/crossings.log

test: synth cosim model layout layout-rules test-rtl test-gate
	$(PYTHON) -m pytest -q tests
	status=0; signoff run signoff/sar_cdac.toml || status=1; \
		signoff run signoff/shale_split.toml || status=1; exit $$status
