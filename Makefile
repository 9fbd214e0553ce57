# ixant12: a SKY130 12-track standard-cell library with ANT dynamic logic.
#   make        build every cell and view under build/, refresh lib/ (makes .venv itself)
#   make test   run the checks (DRC, LVS, extraction sims, LEF, OpenROAD, unit tests)
#   make char   characterize (Liberty at three corners); char-validate, char-bench
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
JOBS   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all test clean char char-validate char-bench
all: $(VENV)/.installed
	$(PY) -m ixant.build -j $(JOBS)

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: all
	$(PY) -m pytest -q -ra tests

# Liberty: lib/ixant12__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib and reports/char.md,
# every cell (static, ANT, o cells, comparators); hours on 8 cores, resumable (build/char/lib/cache)
char: all
	$(PY) -m ixant.char --clocked all -j $(JOBS)

# the same engine on the kit's inv_1/buf_1/nand2_1/maj3_1 -> reports/char_validation.md
char-validate: $(VENV)/.installed
	$(PY) -m ixant.char.kit -j $(JOBS)

# wall time and ngspice runs of the characterization per corner and for all three
char-bench: all
	$(PY) bench/char_bench.py -j $(JOBS)

clean:
	rm -rf build

.PHONY: report
report: all
	$(PY) bench/row_report.py

# ANT cells: dynamic-margin benches, mismatch Monte Carlo and benchmark on the
# extracted netlists -> reports/ant_margins.md (heavy: about 2 h on 8 cores);
# margins-quick: tt and ss 100 C only, no sweeps, no Monte Carlo (a few minutes)
.PHONY: margins margins-quick ant-schematic
margins: all
	$(PY) bench/ant/margins.py -j $(JOBS)
margins-quick: all
	$(PY) bench/ant/margins.py --quick -j $(JOBS)
# the hand CDL of the ANT cells at schematic level, every corner
ant-schematic: $(VENV)/.installed
	$(PY) bench/ant/schematic.py

# "o" cells (anto_1/anto_2/antog_1): the same benches, one per output, MC on the
# extracted netlists -> reports/ocell_margins.md (heavy: run with -j 2 it takes hours)
.PHONY: margins-ocell
margins-ocell: all
	$(PY) bench/ant/margins.py --set ocell -j $(JOBS)

# Dynamic comparators (issue 5): margin benches, mismatch Monte Carlo, benchmark
# on the extracted netlists (~1-2 h on 8 cores); writes reports/cmp_margins.md
.PHONY: margins-cmp
margins-cmp: all
	$(PY) bench/cmp/margins.py -j $(JOBS)

# Energy per evaluation at 1.8 V tt beside the nearest sky130_fd_sc_hd cell(s), one
# bench, one ngspice run per row (issue 6) -> reports/energy.md, reports/energy.json
.PHONY: energy datasheets
energy: $(VENV)/.installed
	$(PY) bench/energy/energy.py -j 2
# One page per cell: lib/datasheets/<cell>.md from the committed Liberty, CDL and
# reports; layout pictures and (clocked cells) post-extraction waveforms in build/datasheets/
datasheets: $(VENV)/.installed
	$(PY) -m ixant.char.datasheet -j 2

# The n-bit tree CLA + eq4 (issue 13): block/cla8cmp/ixant12_cla8cmp.v from the generator and
# reports/block_cla8.md (transistor count beside the paper's eq. (5), drives, Icarus latency/hold runs)
.PHONY: cla8
cla8: $(VENV)/.installed
	$(PY) -m ixant.blocks netlist --bits 8
	$(PY) -m ixant.blocks report

# The block flow (issue 14) on the row-cell block: OpenROAD place and route, KLayout
# stream-out, Magic + KLayout DRC, Magic extraction + netgen LVS, OpenRCX + OpenSTA at
# three corners -> reports/block_rowcells.md (seconds; `make test` runs it too)
.PHONY: block-rowcells
block-rowcells: all
	$(PY) -m ixant.flow rowcells

# Clock-tree leaf (issue 16): ixant12__clkbuf_4, buf_2 and the kit's clkbuf_4 (extracted)
# driving k ANT CLK pins + wire at five corners, and the sizing runs -> reports/clkbuf_leaf.md
.PHONY: clk-leaf
clk-leaf: all
	$(PY) bench/clk/leaf.py -j $(JOBS)
