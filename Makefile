CORES ?= $(shell nproc)
# benches at once: every closed-loop, model, logic and flow bench starts with the others; their ngspice
# runs wait for run slots (design notes, Run slots), and with one bench a core the flow waited behind
# them (design notes, Run time)
JOBS ?= 12
CONFIG = signoff/kosphase.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = signoff sim $(CONFIG)

.PHONY: test unit signoff pending loop false-lock results crossings layout flow clean

# every step runs, and the pending list is printed, whatever failed before it
test:
	status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	python3 -m pytest -q tests

# the configurations run side by side, each printed whole when it ends; the ring's took 8 to 11 minutes
# after the kosphase one (design notes, Run time at ff)
signoff: layout
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run signoff/$*.toml -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

loop:
	$(SIM) dac --corner tt
	$(SIM) loop --corner tt
	$(SIM) cycles --corner tt
	python3 doc/plots.py build/signoff

# settling run started one ring period plus 0.3 UI from lock
false-lock:
	$(SIM) false_lock --corner tt

results:
	python3 doc/results.py build/signoff/kosphase README.md

# each block's bench once at the crossings of the specification's ranges
CROSSING_BENCHES = dac ring pfd divider tdc reference far_flag

crossings:
	status=0; \
	$(SIM) $(CROSSING_BENCHES) --corner ss --at temp=-40 -j $(CORES) --out build/crossings/ss_cold || status=1; \
	$(SIM) $(CROSSING_BENCHES) --corner ff --at temp=125 --at vdd=1.71 -j $(CORES) --out build/crossings/ff_hot_low_supply || status=1; \
	python3 benches/crossings.py -j $(CORES) || status=1; \
	exit $$status

layout:
	klayout -zz -r layout/ring.py

# the logic through OpenROAD into build/flow, with its slack, violations and routed reset test
flow:
	python3 benches/flow.py

clean:
	rm -rf build
