# Fine phase vernier: netlists, design benches and tests

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
CONFIG := signoff/vernier.toml
SIM := signoff sim $(CONFIG)
LEAVES := shifter bank_end bank_mid
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RECORDS := build/records
comma := ,
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all install netlists cosim osdi map extracted model_records bits reduce_check shifter powerseq crossings iip3slope onset quiescent package characterise test signoff clean

all: netlists cosim osdi layout extracted map

# Install the packages that the build and the benches use
# The Python packages go into a virtual environment, because a system Python
# that is externally managed refuses pip installs.
install:
	if ! command -v tclsh >/dev/null || ! command -v make >/dev/null || ! test -x /usr/bin/time \
			|| ! python3 -c 'import ensurepip' 2>/dev/null; then \
		apt-get update -q && apt-get install -y -q --no-install-recommends tcl make time python3-venv; \
	fi
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q numpy scikit-rf matplotlib pytest klayout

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

# Route the calibration map once through the stock flow, to the merged GDS;
# the map_flow and quiescent benches read the routed design in build/flow
MAP_ROUTED := build/flow/results/ihp-sg13g2/vernier_map/base/6_final.odb
MAP_FLOW_INPUTS := $(addprefix flow/,config.mk constraint.sdc clock_gate.v clock_gate.tcl pins.tcl \
	place_gates.tcl make_tracks.tcl fastroute.tcl cts_nets.tcl run_flow.tcl route_map.tcl)
map: $(MAP_ROUTED)

$(MAP_ROUTED): rtl/vernier_map.sv $(MAP_FLOW_INPUTS)
	tclsh flow/route_map.tcl build/flow

# Compile the state sweeps' initial guess for ngspice
osdi: build/osdi/word_guess.osdi

build/osdi/word_guess.osdi: benches/word_guess.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# Extract each drawn bank with its wiring resistance, then reduce it for the
# vernier's runs; the full netlist is also kept under its own subcircuit name
# (bank_end_full), with a vernier that uses it, for the reduce_check bench.
# Both give the wiring resistors the metal's temperature coefficient, which
# Magic leaves out.
EXTRACTED := build/extracted
BANKS_EXTRACTED := $(EXTRACTED)/bank_end.reduced.spice $(EXTRACTED)/bank_mid.reduced.spice
CHECK_NETLISTS := $(EXTRACTED)/bank_end.full.spice $(EXTRACTED)/bank_mid.full.spice $(EXTRACTED)/vernier_full.spice
extracted: $(BANKS_EXTRACTED) $(CHECK_NETLISTS)
.PRECIOUS: $(EXTRACTED)/%.spice

$(EXTRACTED)/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# Fingers are joined where their drains and sources lie within 0.2 ohm under
# equal finger currents, and the step is halved until joining removes at most
# 2 % of the net's own wiring resistance (the option takes a fraction). Gates
# and bulks within 3 ohm are moved to one node each without a short. The
# steps alone took 1.3 % off the middle bank's MSB, and a share of 0.5 % cost
# every bench about 1.7 times its CPU time (doc/failures.rst, F-39).
REDUCE_OPTIONS := -share 0.02 -spread 0.2 -control 3
$(EXTRACTED)/%.reduced.spice: $(EXTRACTED)/%.spice layout/reduce.tcl Makefile
	tclsh layout/reduce.tcl $(REDUCE_OPTIONS) $< $@

$(EXTRACTED)/%.full.spice: $(EXTRACTED)/%.spice layout/reduce.tcl
	tclsh layout/reduce.tcl -rename $*_full $< $@

$(EXTRACTED)/vernier_full.spice: spice/vernier.spice
	@mkdir -p $(EXTRACTED)
	sed -E 's/^(\.subckt|\.ends) vernier( |$$)/\1 vernier_full\2/; s/ (bank_end|bank_mid)$$/ \1_full/' $< > $@
	@test $$(grep -cE ' bank_(end|mid)_full$$' $@) -eq 3 || { echo "$@ does not use both full banks"; rm -f $@; exit 1; }

# Bit bench at typ and the two corners that bound Q and Con/Coff
bits: all
	@mkdir -p $(RECORDS)
	for corner in typ slow_hot fast_cold; do \
		$(SIM) bit --corner $$corner > $(RECORDS)/bit_$$corner.txt || exit 1; cat $(RECORDS)/bit_$$corner.txt; \
		cp build/signoff/vernier.sim.bit/spec/bit/$$corner/run.log $(RECORDS)/bit_$$corner.log; \
	done

# Reduced bank netlists against Magic's full ones at typ and slow_hot
reduce_check: all
	@mkdir -p $(RECORDS)
	for corner in typ slow_hot; do \
		/usr/bin/time -f "reduce_check $$corner: %e s wall, %U s user, %S s system" \
			$(SIM) reduce_check --corner $$corner > $(RECORDS)/reduce_check_$$corner.txt 2>&1 \
			|| { cat $(RECORDS)/reduce_check_$$corner.txt; exit 1; }; \
		cat $(RECORDS)/reduce_check_$$corner.txt; \
	done

# Shifter drive and latch margin at every corner
shifter: build/xschem/shifter.spice
	@mkdir -p $(RECORDS)
	for corner in typ slow_hot slow_cold fast_cold; do \
		$(SIM) shifter_drive --corner $$corner > $(RECORDS)/shifter_$$corner.txt || exit 1; cat $(RECORDS)/shifter_$$corner.txt; \
	done

# Supply sequencing of the shifters at every corner
powerseq: build/xschem/shifter.spice
	@mkdir -p $(RECORDS)
	for corner in typ slow_hot slow_cold fast_cold; do \
		$(SIM) powerseq --corner $$corner > $(RECORDS)/powerseq_$$corner.txt || exit 1; cat $(RECORDS)/powerseq_$$corner.txt; \
	done

# Quiescent current at every corner, for the datasheet. The total is a row at
# typ alone, where the map's power comes from the typical Liberty, so at the
# other corners only its missing total may fail the run.
quiescent: all
	@mkdir -p $(RECORDS)
	for corner in typ slow_hot slow_cold fast_cold; do \
		record=$(RECORDS)/quiescent_$$corner.txt; \
		$(SIM) quiescent --corner $$corner > $$record; status=$$?; cat $$record; \
		grep -q 'iq_transistor_ua=' $$record || exit 1; \
		if [ $$status -ne 0 ]; then \
			[ $$corner != typ ] || exit 1; \
			! grep '^row ' $$record | grep -v '^row iq, not measured' | grep -q 'missed\|not measured' || exit 1; \
		fi; \
	done

# Shortest benches at the crossings that the supply and temperature ranges
# allow, one record a bench and crossing (run with make -k -j4 crossings, because the quiescent total is a row at typ alone)
CROSSINGS := slow_cold ff_bcs_hot_low ff_wcs_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_BENCHES := bit shifter_drive powerseq sparams settle quiescent
CROSSING_RECORDS := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=$(RECORDS)/crossings/%.$(corner).txt))
crossings: $(CROSSING_RECORDS)

# A record is kept when a row misses or is not measured, and the target then fails.
$(RECORDS)/crossings/%.txt: $(NETLISTS) build/cosim/vernier_map.vvp crossings/crossings.toml \
		$(BANKS_EXTRACTED)
	@mkdir -p $(@D)
	signoff sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@ 2>&1 || { tail -5 $@; echo "$*: incomplete" >> $@; exit 1; }

# Third-order slope of both end states at -10 and 0 dBm per tone, typical corner
iip3slope: all
	@mkdir -p $(RECORDS)
	$(SIM) iip3 --corner typ --at tone_dbm=-10,0 -j 2 --out build/iip3_slope
	$(PYTHON) -m vernier_rf.iip3_slope build/iip3_slope/spec/iip3/typ_tone_dbm_-10.0 \
		build/iip3_slope/spec/iip3/typ_tone_dbm_0.0 > $(RECORDS)/iip3_slope_typ.txt
	cat $(RECORDS)/iip3_slope_typ.txt

# Drive per tone at which a switch junction starts to conduct, every corner
ONSET_LEVELS := 6,8
onset: all
	@mkdir -p $(RECORDS) build/onset
	for corner in typ slow_hot slow_cold fast_cold; do \
		$(SIM) iip3 --corner $$corner --at tone_dbm=$(ONSET_LEVELS) -j 2 --out build/onset/$$corner \
			> build/onset/$$corner.log || exit 1; \
		$(PYTHON) -m vernier_rf.onset build/onset/$$corner/spec/iip3/$${corner}_tone_dbm_* \
			> $(RECORDS)/onset_$$corner.txt || exit 1; \
		cat $(RECORDS)/onset_$$corner.txt; \
	done

# S-parameters in the package: every corner with the function bench's 0.5 nH
# ground lead, then each corner over a sweep of it, and the largest ground
# inductance that keeps the return loss and range rows
PACKAGE_CORNERS := typ slow_hot slow_cold fast_cold
PACKAGE_LGND := 0.25n,0.75n,1n,1.25n,1.5n,1.75n,2n,2.5n,3n,4n,5n,6n
PACKAGE_CORES := 2
PACKAGE_TIME := /usr/bin/time -a -o $(RECORDS)/package_timing.txt
package: $(NETLISTS) build/osdi/word_guess.osdi $(BANKS_EXTRACTED)
	@mkdir -p $(RECORDS)
	rm -f $(RECORDS)/package_*.txt
	$(PACKAGE_TIME) -f 'package nominal: %e s wall, %U s user, %S s system' \
		$(SIM) sparams_package --corner $(subst $(eval) ,$(comma),$(PACKAGE_CORNERS)) --at lgnd=0.5n -j $(PACKAGE_CORES) \
		--out build/package/nominal > $(RECORDS)/package_nominal.txt || { cat $(RECORDS)/package_nominal.txt; exit 1; }
	cat $(RECORDS)/package_nominal.txt
	for corner in $(PACKAGE_CORNERS); do \
		$(PACKAGE_TIME) -f "package $$corner: %e s wall, %U s user, %S s system" \
			$(SIM) sparams_package --corner $$corner --at lgnd=$(PACKAGE_LGND) -j $(PACKAGE_CORES) \
			--out build/package/$$corner > $(RECORDS)/package_$$corner.txt \
			|| { cat $(RECORDS)/package_$$corner.txt; exit 1; }; \
		cat $(RECORDS)/package_$$corner.txt; \
	done
	cat $(RECORDS)/package_timing.txt
	$(PYTHON) -m vernier_rf.ground_lead $(RECORDS)/package_nominal.txt $(PACKAGE_CORNERS:%=$(RECORDS)/package_%.txt) \
		> $(RECORDS)/package_lgnd.txt || { cat $(RECORDS)/package_lgnd.txt; exit 1; }
	cat $(RECORDS)/package_lgnd.txt

# Characterise at the typical corner, with timings and the datasheet plots
TYPICAL_BENCHES := sparams trim iip3 settle quiescent function
characterise: all
	@mkdir -p $(RECORDS)
	for bench in $(TYPICAL_BENCHES); do \
		start=$$(date +%s); \
		$(SIM) $$bench --corner typ > $(RECORDS)/$${bench}_typ.txt || exit 1; \
		cat $(RECORDS)/$${bench}_typ.txt; \
		echo "$$bench typ: $$(( $$(date +%s) - start )) s wall" | tee -a $(RECORDS)/timing_typ.txt; \
	done
	$(PYTHON) -m vernier_rf.plots build/signoff/vernier.sim.sparams/spec/sparams/typ \
		build/signoff/vernier.sim.trim/spec/trim/typ doc/plots
	cat $(RECORDS)/*_typ.txt

# Records of the real-number model, outside CI: each corner's steps at 1.8,
# 2.1 and 2.4 GHz with its own 2.1 GHz table, the typical table held at every
# corner, and 200 mismatch parts at typ and at slow_cold, each with its table
MODEL_RECORDS := build/model_records
MODEL_CORNERS := typ slow_hot slow_cold fast_cold
model_records: all
	@mkdir -p $(RECORDS)
	signoff sim records/model.toml model_record --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) \
		--samples 0 --out $(MODEL_RECORDS)/corners > $(RECORDS)/model_corners.txt \
		|| { cat $(RECORDS)/model_corners.txt; exit 1; }
	cat $(RECORDS)/model_corners.txt
	$(PYTHON) -m vernier_rf.records held $(MODEL_RECORDS)/corners/spec/model_record/typ/trim_table.hex \
		$(MODEL_CORNERS:%=$(MODEL_RECORDS)/corners/spec/model_record/%) > $(RECORDS)/model_held_typ_table.txt
	cat $(RECORDS)/model_held_typ_table.txt
	signoff sim records/model.toml model_record --out $(MODEL_RECORDS)/mismatch > $(RECORDS)/model_mismatch.txt \
		|| { cat $(RECORDS)/model_mismatch.txt; exit 1; }
	cat $(RECORDS)/model_mismatch.txt

test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off run on each configuration
signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# layout
LAYOUT := build/layout
BANKS := bank_end bank_mid
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout_plots

# Draw both banks, then mend the rhigh layers that Magic leaves out
layout: $(BANKS:%=$(LAYOUT)/%.gds)

$(BANKS:%=$(LAYOUT)/%.raw.gds) &: layout/banks.tcl xschem/bank_end.sch xschem/bank_mid.sch
	@mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/banks.tcl </dev/null > $(LAYOUT)/magic.log 2>&1 \
		|| { tail -20 $(LAYOUT)/magic.log; exit 1; }
	@grep '^banks:' $(LAYOUT)/magic.log

$(LAYOUT)/%.gds: $(LAYOUT)/%.raw.gds layout/mend.py
	$(PYTHON) layout/mend.py $< $@

# Render each bank for the documents
layout_plots: layout
	for bank in $(BANKS); do \
		$(PYTHON) layout/plot.py $(LAYOUT)/$$bank.gds doc/plots/$$bank.png || exit 1; \
	done
