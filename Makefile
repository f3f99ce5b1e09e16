CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/sielu.toml
BENCHES := ac noise thd cmrr power tran settle startup ctrl model logic flow
BENCH ?= $(BENCHES)
CORNER ?= tt
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := build/gds/sielu_core.gds
ROUTED := build/flow/sielu_ctrl.spice
COSIM := build/cosim/sielu_ctrl.vvp
EXTRACTED := build/extracted/merged/sielu_core.spice

.PHONY: setup sim table test unit flow signoff lock layout extracted layout-picture cosim plots attempt-noise crossings model-noise model-linearity clean

# debian packages that the tests and scripts use
setup:
	@if ! dpkg -s tcl tcllib make gnuplot-nox >/dev/null 2>&1; then \
		apt-get update && apt-get install -y tcl tcllib make gnuplot-nox; fi
	@for tool in ngspice signoff tclsh magic klayout iverilog vvp yosys openroad; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is missing from this machine"; exit 1; }; done

# every bench at one corner through signoff, then the results table; the channel simulates the
# drawn core's extraction, the transient the logic's rtl, and the logic and flow benches the routed block
sim: $(EXTRACTED) $(ROUTED) $(COSIM)
	@for bench in $(BENCH); do \
		case " $(BENCHES) " in *" $$bench "*) ;; \
		*) echo "sim: no bench '$$bench'; the benches are: $(BENCHES)"; exit 2;; esac; \
	done
	@missed=""; \
	for bench in $(BENCH); do \
		signoff sim $(MAIN) $$bench --corner $(CORNER) || missed="$$missed $$bench"; \
	done; \
	$(MAKE) --no-print-directory table BENCH="$(BENCH)" || missed="$$missed (a table is missing)"; \
	if test -n "$$missed"; then echo "sim: rows missed or not measured in:$$missed"; exit 1; fi

table:
	@for bench in $(BENCH); do \
		table=build/signoff/sielu.sim.$$bench/spec/table.md; \
		echo "## $$bench"; \
		if test -f $$table; then cat $$table; else echo "no table: the bench gave none, see build/signoff/sielu.sim.$$bench"; status=1; fi; \
		echo; \
	done; \
	exit $${status:-0}

test: unit flow signoff

unit:
	tclsh tests/all.tcl

# sielu_ctrl from RTL to a routed layout, and its netlist of kit cells, in build/flow
flow:
	sh flow/run.sh flow build/flow

$(ROUTED): rtl/sielu_ctrl.sv $(wildcard flow/*)
	sh flow/run.sh flow build/flow

signoff: extracted cosim
	@test -n "$(CONFIGS)" || { echo "test: no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

lock:
	signoff lock

# the drawn core into build/gds/sielu_core.gds, from the kit's generators
layout:
	$(MAGIC) layout/sielu_core.tcl < /dev/null

$(GDS): layout/sielu_core.tcl layout/sielu_core_kit.py
	$(MAGIC) layout/sielu_core.tcl < /dev/null

# the channel's own extraction of the drawn core: Magic's netlist through signoff, fingers joined
extracted: layout
	signoff extract signoff/sielu_core.toml sielu_core
	mkdir -p $(dir $(EXTRACTED))
	tclsh layout/merge_fingers.tcl build/extracted/sielu_core.spice $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/merge_fingers.tcl
	signoff extract signoff/sielu_core.toml sielu_core
	mkdir -p $(dir $(EXTRACTED))
	tclsh layout/merge_fingers.tcl build/extracted/sielu_core.spice $(EXTRACTED)

# the control logic's rtl for ngspice's d_cosim in the channel transient
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o $(COSIM) rtl/sielu_ctrl.sv

$(COSIM): rtl/sielu_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $(COSIM) rtl/sielu_ctrl.sv

# the picture in doc/, after a change to the layout
layout-picture: layout
	klayout -zz -r layout/sielu_core_kit.py -rd root=. -rd step=png

# the datasheet's plots, its tables by corner and of the band's bottom from the last signoff run of the channel and the model's
# linearity record; RUN names that run in the table
RUN ?= the last signoff run of signoff/sielu.toml
plots:
	tclsh benches/plots.tcl build/signoff/sielu build/model_records/linearity/linearity.txt doc/plots
	tclsh benches/corner_table.tcl build/signoff/sielu/spec/values.csv "$(RUN)" > doc/results_by_corner.md
	tclsh benches/band_table.tcl build/signoff/sielu/spec "$(RUN)" > doc/band_by_corner.md

# long records on the model, outside CI; results in doc/model_records.md
# PARAMS names a model bench run's model_parameters.txt, else the model's tt defaults are used
model-noise:
	tclsh benches/model/records.tcl noise $(PARAMS)

model-linearity:
	tclsh benches/model/records.tcl linearity $(PARAMS)

# recorded attempts on the noise row, at the settled gates; GRID=attempt1, attempt2 or attempt3
attempt-noise:
	tclsh benches/sweep/noise_high.tcl $(or $(GRID),attempt3)

# the shortest bench of each block once at the crossing corners, and the distortion bench at fast and
# hot on the low supply, where the signal margin is smallest; outside CI, results in doc/crossings.md
CROSSINGS := slow_cold:1.1:-20 fast_low_supply:1.1:85 slow_mos_fast_passives:1.2:27 fast_mos_slow_passives:1.2:27
crossings: $(EXTRACTED)
	@status=0; \
	for point in $(CROSSINGS); do \
		set -- $$(echo $$point | tr : ' '); \
		benches="ac startup"; \
		if [ $$1 = fast_low_supply ]; then benches="$$benches thd"; fi; \
		for bench in $$benches; do \
			signoff sim benches/crossings/crossings.toml $$bench --corner $$1 --at vdd=$$2 --at temp=$$3 \
				--out build/crossings/$$1.$$bench || status=1; \
			echo "## $$1 $$bench"; cat build/crossings/$$1.$$bench/spec/table.md || status=1; echo; \
		done; \
	done; \
	exit $$status

clean:
	rm -rf build
