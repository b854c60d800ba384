# boltrx build. Run from the project root.
#   make rx      set up, build, and run the whole receiver at the typical corner; prints what
#                it decoded and its figures (the main job)
#   make test    set up, build, run pytest and the whole sign-off (what CI runs)
#   make plots   reruns tia_ac, trim (tt, ss, ff) and rx (tt) and draws doc/*.png from them
#   make crossings  each block's shortest bench at ff/1.62 V and ss/1.98 V -> doc/crossings.md
#   make robustness  rx at tt in the dark and at 15 uA of background -> doc/robustness.md
#   make setup   installs the Debian and Python packages (scripts/setup.sh)
#   make cosim   the sequencer as a Verilator library for ngspice d_cosim: build/seq_cosim.so
#   make model   the receiver's Verilog-A model compiled by OpenVAF: build/boltrx_rx.osdi (the
#                model bench compiles its own copy from source in its run folder)
#   make all     everything that the benches need built
#   make clean   removes build/

BUILD := build
RTL   := rtl/seq.sv rtl/seq_cosim.v

CONFIG := signoff/boltrx.toml

.PHONY: all cosim model clean setup test pytest signoff rx plots crossings robustness

all: cosim model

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

clean:
	rm -rf $(BUILD)

setup:
	bash scripts/setup.sh

pytest: setup
	python3 -m pytest -q tests

signoff: setup all
	signoff run $(CONFIG)

test: setup all
	python3 -m pytest -q tests
	signoff run $(CONFIG)

rx: setup all
	signoff sim $(CONFIG) rx --corner tt
	@cat build/signoff/boltrx.sim.rx/spec/rx/tt/post.log

plots: setup all
	signoff sim $(CONFIG) tia_ac --corner tt,ss,ff
	signoff sim $(CONFIG) trim --corner tt,ss,ff
	signoff sim $(CONFIG) rx --corner tt
	python3 doc/plots.py

crossings: setup all
	bash scripts/crossings.sh

robustness: setup all
	bash scripts/robustness.sh
