# boltrx build. Run from the project root.
#   make cosim   the sequencer as a Verilator library for ngspice d_cosim: build/seq_cosim.so
#   make all     everything that the benches need built
#   make clean   removes build/

BUILD := build
RTL   := rtl/seq.sv rtl/seq_cosim.v

.PHONY: all cosim clean

all: cosim

cosim: $(BUILD)/seq_cosim.so

# vlnggen names the library after the first .v file among its arguments and writes it,
# with its object folder, into the current directory: so it runs inside build/.
$(BUILD)/seq_cosim.so: $(RTL)
	mkdir -p $(BUILD)
	cd $(BUILD) && ngspice -- vlnggen --top-module seq_cosim $(addprefix ../,$(RTL)) > seq_cosim.log 2>&1 \
		|| { cat seq_cosim.log; exit 1; }
	test -s $@

clean:
	rm -rf $(BUILD)
