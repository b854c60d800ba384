# boltrx build. Run from the project root.
#   make rx      set up, build, and run the whole receiver at the typical corner; prints what
#                it decoded and its figures (the main job)
#   make test    set up, build, run pytest and the whole sign-off of the drawn core and of the
#                receiver (what CI runs)
#   make plots   draws doc/*.png (doc/plots.py) from the last whole sign-off run
#                (build/signoff/boltrx) and the records (doc/records_modulation.csv)
#   make crossings  each block's shortest bench at the crossings of the ranges (ff/1.62 V,
#                ss/1.98 V, ss at 85 C, ss with res and cap low, ff with res and cap high) and rx
#                at ss and 85 C -> doc/crossings.md (about 15 min; two simulations at a time)
#   make robustness  rx at tt in the dark and at 15 uA of background -> doc/robustness.md
#   make false-state  the whole receiver for 200 us from ngspice's plain operating point and from
#                the offset loop's forced false state, with and without data, at tt, ss, ff and
#                ss_hot -> doc/false_state.md (about 2-3 h; two simulations at a time)
#   make recorded  rx at tt at the worst offset seed of each sign, with a runt on en and with a
#                trim change while receiving -> doc/recorded.md (about 25 min; two simulations at a time)
#   make ripple  rx with 20 mV peak-to-peak of ripple on vdda at 1, 3 and 10 MHz, at tt and ss,
#                and on vdda and pd_ret together at tt -> doc/ripple.md (about 40 min; two
#                simulations at a time)
#   make records  long records on the model: 100,000 cells at tt, ss and ff, ambient-light
#                modulation at tt, and rx on transistors against the model at two points
#                -> doc/records.md (about 50 min; two simulations at a time)
#   make seq-netlist  the stock flow on rtl/seq.sv into build/seq_flow (a few minutes, every
#                core), then spice/seq.sp (committed: the routed sequencer in the kit's cells,
#                which pdown simulates) from its result by scripts/seq_netlist.py
#   make setup   installs the Debian and Python packages (scripts/setup.sh)
#   make cosim   the sequencer as a Verilator library for ngspice d_cosim: build/seq_cosim.so
#   make model   the receiver's Verilog-A model compiled by OpenVAF: build/boltrx_rx.osdi (the
#                model bench compiles its own copy from source in its run folder)
#   make layout  draws the core with its klayout.db script: build/gds/core.gds (never committed)
#   make all     everything that the benches need built
#   make clean   removes build/

BUILD := build
RTL   := rtl/seq.sv rtl/seq_cosim.v

CONFIG := signoff/boltrx.toml

.PHONY: all cosim model layout clean setup test pytest signoff rx plots crossings robustness false-state recorded ripple records seq-netlist

all: cosim model layout

cosim: $(BUILD)/seq_cosim.so

# vlnggen names the library after the first .v file among its arguments and writes it,
# with its object folder, into the current directory: so it runs inside build/.
$(BUILD)/seq_cosim.so: $(RTL)
	mkdir -p $(BUILD)
	cd $(BUILD) && ngspice -- vlnggen --top-module seq_cosim $(addprefix ../,$(RTL)) > seq_cosim.log 2>&1 \
		|| { cat seq_cosim.log; exit 1; }
	test -s $@

model: $(BUILD)/boltrx_rx.osdi

$(BUILD)/boltrx_rx.osdi: model/boltrx_rx.va
	mkdir -p $(BUILD)
	openvaf model/boltrx_rx.va -o $@

# The core's layout: a Python with the klayout module ($PYTHON_EXE on this machine).
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(BUILD)/gds/core.gds

$(BUILD)/gds/core.gds: layout/core.py
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) layout/core.py $@

clean:
	rm -rf $(BUILD)

setup:
	bash scripts/setup.sh

pytest: setup
	python3 -m pytest -q tests

# The drawn core's own sign-off first (DRC, LVS, extraction, its bandwidth row), then the
# receiver's. Each prints its verdict as its last line; .ci/run reads both.
CORE_CONFIG := signoff/core.toml

signoff: setup all
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

test: setup all
	python3 -m pytest -q tests
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

rx: setup all
	signoff sim $(CONFIG) rx --corner tt
	@cat build/signoff/boltrx.sim.rx/spec/rx/tt/post.log

plots:
	python3 doc/plots.py

crossings: setup all
	bash scripts/crossings.sh

robustness: setup all
	bash scripts/robustness.sh

false-state: setup all
	bash scripts/false_state.sh

recorded: setup all
	bash scripts/recorded.sh

ripple: setup all
	bash scripts/ripple.sh

seq-netlist:
	bash scripts/seq_flow.sh
	python3 scripts/seq_netlist.py build/seq_flow/orfs/results/sky130hd/seq/base -o spice/seq.sp

records: setup all
	python3 scripts/records.py run
