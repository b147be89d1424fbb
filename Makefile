# Fine phase vernier: netlists, design benches and tests

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
CONFIG := signoff/vernier.toml
SIM := signoff sim $(CONFIG)
LEAVES := shifter bank_end bank_mid
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RECORDS := build/records

.PHONY: all install netlists cosim bits shifter powerseq characterise test signoff clean

all: netlists cosim

# Install the packages that the build and the benches use
install:
	if ! command -v tclsh >/dev/null || ! command -v make >/dev/null; then \
		apt-get update -q && apt-get install -y -q --no-install-recommends tcl make; \
	fi
	python3 -m pip install -q numpy scikit-rf matplotlib pytest

# Netlist each leaf as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Compile the calibration map for d_cosim
cosim: build/cosim/vernier_map.vvp

build/cosim/vernier_map.vvp: rtl/vernier_map.sv benches/map_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ benches/map_cosim.sv rtl/vernier_map.sv

# Bit bench at typ and the two corners that bound Q and Con/Coff
bits: netlists
	@mkdir -p $(RECORDS)
	for corner in typ slow_hot fast_cold; do \
		$(SIM) bit --corner $$corner | tee $(RECORDS)/bit_$$corner.txt || exit 1; \
		cp build/signoff/vernier.sim.bit/spec/bit/$$corner/run.log $(RECORDS)/bit_$$corner.log; \
	done

# Shifter drive and latch margin at every corner
shifter: build/xschem/shifter.spice
	@mkdir -p $(RECORDS)
	for corner in typ slow_hot slow_cold fast_cold; do \
		$(SIM) shifter_drive --corner $$corner | tee $(RECORDS)/shifter_$$corner.txt || exit 1; \
	done

# Supply sequencing of the shifters at the cold corners
powerseq: build/xschem/shifter.spice
	@mkdir -p $(RECORDS)
	for corner in slow_cold fast_cold; do \
		$(SIM) powerseq --corner $$corner | tee $(RECORDS)/powerseq_$$corner.txt || exit 1; \
	done

# Characterise at the typical corner, with timings and the datasheet plots
TYPICAL_BENCHES := sparams trim iip3 settle quiescent function
characterise: all
	@mkdir -p $(RECORDS)
	for bench in $(TYPICAL_BENCHES); do \
		start=$$(date +%s); \
		$(SIM) $$bench --corner typ | tee $(RECORDS)/$${bench}_typ.txt || exit 1; \
		echo "$$bench typ: $$(( $$(date +%s) - start )) s wall" | tee -a $(RECORDS)/timing_typ.txt; \
	done
	python3 -m vernier_rf.plots build/signoff/vernier.sim.sparams/spec/sparams/typ \
		build/signoff/vernier.sim.trim/spec/trim/typ doc/plots
	cat $(RECORDS)/*_typ.txt

test:
	python3 -m pytest -q tests

# Whole sign-off run on each configuration
signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
