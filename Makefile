CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/sielu.toml
BENCHES := ac noise thd cmrr power tran startup
BENCH ?= $(BENCHES)
CORNER ?= tt

.PHONY: setup sim table test unit signoff lock attempt-noise clean

# debian packages that the tests and scripts use
setup:
	@if ! dpkg -s tcl tcllib make >/dev/null 2>&1; then \
		apt-get update && apt-get install -y tcl tcllib make; fi
	@for tool in ngspice signoff tclsh; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is missing from this machine"; exit 1; }; done

# every bench at one corner through signoff, then the results table
sim:
	@for bench in $(BENCH); do \
		case " $(BENCHES) " in *" $$bench "*) ;; \
		*) echo "sim: no bench '$$bench'; the benches are: $(BENCHES)"; exit 2;; esac; \
	done
	@for bench in $(BENCH); do \
		signoff sim $(MAIN) $$bench --corner $(CORNER) || exit 1; \
	done
	@$(MAKE) --no-print-directory table BENCH="$(BENCH)"

table:
	@for bench in $(BENCH); do \
		table=build/signoff/sielu.sim.$$bench/spec/table.md; \
		test -f $$table || { echo "table: $$table is missing, run make sim"; exit 1; }; \
		echo "## $$bench"; cat $$table; echo; \
	done

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@test -n "$(CONFIGS)" || { echo "test: no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

lock:
	signoff lock

# first recorded attempt on the noise row: sweep of the input pair and Cin at fast, 85 C
attempt-noise:
	tclsh doc/attempts/noise_high/sweep.tcl

clean:
	rm -rf build
