# PISCO: make sim (the whole channel at typical), make test (the project's tests
# and the sign-off run of every configuration in signoff/, then the pending list).

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))
SIMS    := chan cycle stab noise phase ota trimcap sleep

.PHONY: sim test unit signoff pending clean crossings layout pex pictures plots

# every bench runs, whatever the others gave; the exit status is non-zero when any
# `signoff sim` was (a missed row or a failed run)
sim:
	@bad=""; for b in $(SIMS); do $(SIGNOFF) sim signoff/pisco.toml $$b --corner tt --samples 0 || bad="$$bad $$b"; done; \
	if [ -n "$$bad" ]; then echo "make sim: a row missed or a run failed in:$$bad (see above and signoff/pending)"; exit 1; fi

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the real-number model's self-checking bench under Icarus Verilog: it passes only if
# vvp exits 0 and the bench printed its PASS line
.PHONY: model-tb
model-tb:
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/tb_pisco_chan model/tb_pisco_chan.sv model/pisco_chan.sv
	@vvp -n build/model/tb_pisco_chan > build/model/tb_pisco_chan.log 2>&1; rc=$$?; \
	cat build/model/tb_pisco_chan.log; \
	if [ $$rc != 0 ] || ! grep -qx 'PASS tb_pisco_chan' build/model/tb_pisco_chan.log; then \
	  echo "make model-tb: the model's bench failed (vvp exit $$rc)"; exit 1; fi

# the configurations run side by side (the drawn blocks' DRC runs on one thread each
# while the channel's benches take the other cores); their reports follow in order
signoff:
	@mkdir -p build/logs
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( $(SIGNOFF) run $$c > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc ) & \
	done; wait; \
	bad=""; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/logs/$$n.log; [ "$$(cat build/logs/$$n.rc)" = 0 ] || bad="$$bad $$c"; \
	done; \
	if [ -n "$$bad" ]; then echo "make signoff: not passed or open:$$bad"; exit 1; fi

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: unit model-tb pex signoff pending

clean:
	rm -rf build

# drawn blocks: each script places the kit's device generators and wires them, from
# the project's root, and writes build/gds/CELL.gds; a Tcl error exits non-zero
LAYOUTS := pisco_ota pisco_cmfb pisco_flip pisco_bias pisco_trimcap pisco_trimdec pisco_phase pisco_hold pisco_range
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/gds/%.gds)

# kept when made on the way to build/pex/ (signoff's layout keys and the faults'
# rebuilds read them)
.PRECIOUS: build/gds/%.gds

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/gds build/layout
	@rm -f $@
	@printf 'if {[catch {source layout/%s.tcl} msg]} {puts stderr "layout/%s.tcl: $$msg"; exit 1}\nquit -noprompt\n' $* $* > build/layout/$*.run.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) build/layout/$*.run.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "make layout: layout/$*.tcl wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# the netlists that signoff/pisco.toml simulates: signoff's extraction of each drawn
# block (its LVS match first), with the parallel fingers merged by layout/pex_merge.py
pex: $(LAYOUTS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds layout/pex_merge.py cells/%.spice
	@mkdir -p build/pex
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/pex_merge.py build/extracted/$*.spice $@

# the layouts' pictures for the README and the datasheet (committed; KLayout's module)
PYTHON_EXE ?= python3
pictures: layout
	$(PYTHON_EXE) docs/layout_png.py build/gds doc/layout

# the datasheet's plots (committed, doc/plots/; matplotlib) from a sign-off run's spec
# folder and the model's records; each picture names its source, a missing input fails
RUN     ?= build/signoff/pisco/spec
RECORDS ?= build/records
RUN_LABEL ?=
plots:
	$(PYTHON) docs/plots.py --run $(RUN) --records $(RECORDS) --out doc/plots --run-label "$(RUN_LABEL)"

# crossings: each block's shortest bench at the corners of signoff/dev_crossings.toml,
# once, outside CI; logs in build/crossings/, table in doc/crossings.rst
CROSS_CORNERS := ff_lowv_hot ss_cold_caplow ff_hot_caphigh sf_cold sf_hot fs_cold fs_hot
CROSS_BENCHES := ota phase trimcap cycle

crossings:
	@mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do \
	  ( for c in $(CROSS_CORNERS); do \
	      $(SIGNOFF) sim signoff/dev_crossings.toml $$b --corner $$c --samples 0 > build/crossings/$$b.$$c.log 2>&1; \
	      echo "exit $$?" >> build/crossings/$$b.$$c.log; \
	    done ) & \
	done; wait
	$(PYTHON) docs/crossings.py build/crossings doc/crossings.rst

# the model's long records, outside CI. model-params: the model bench at the four
# corners of signoff/pisco.limits.toml, two at a time, each under a configuration of
# its own (signoff empties build/signoff/NAME.sim.model at each start); the parameter
# files go to build/model/params/CORNER/. inl and trimstats read MODEL_RUNS, one
# folder a corner (after `make signoff`: MODEL_RUNS=build/signoff/pisco/spec/model)
.PHONY: model-params inl trimstats
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_RUNS    ?= build/model/params

model-params:
	@mkdir -p build/model/cfg build/model/logs && rm -f build/model/logs/*.rc
	@for c in $(MODEL_CORNERS); do printf 'include = "signoff/pisco.toml"\n' > build/model/cfg/model_$$c.toml; \
	  rm -rf build/model/params/$$c; done
	@run() { $(SIGNOFF) sim build/model/cfg/model_$$1.toml model --corner $$1 --samples 0 \
	    > build/model/logs/$$1.log 2>&1; echo $$? > build/model/logs/$$1.rc; }; \
	( run tt; run ss_hot ) & ( run ss_cold; run ff_hot ) & wait; \
	bad=""; for c in $(MODEL_CORNERS); do d=build/signoff/model_$$c.sim.model/spec/model/$$c; \
	  if [ "$$(cat build/model/logs/$$c.rc)" = 0 ] && [ -s $$d/model_params.txt ] && [ -s $$d/model_params_quiet.txt ]; then \
	    mkdir -p build/model/params/$$c && cp $$d/model_params.txt $$d/model_params_quiet.txt build/model/params/$$c/; \
	    echo "make model-params: $$c: build/model/params/$$c/"; \
	  else bad="$$bad $$c"; echo "== $$c failed (build/model/logs/$$c.log):"; tail -15 build/model/logs/$$c.log; fi; \
	done; \
	if [ -n "$$bad" ]; then echo "make model-params: the model bench failed at:$$bad"; exit 1; fi

inl:
	@for c in $(MODEL_CORNERS); do [ -s $(MODEL_RUNS)/$$c/model_params_quiet.txt ] || { \
	  echo "make inl: no $(MODEL_RUNS)/$$c/model_params_quiet.txt: run make model-params first"; exit 1; }; done
	$(PYTHON) model/records.py inl --runs $(MODEL_RUNS)

trimstats:
	@[ -s $(MODEL_RUNS)/tt/model_params_quiet.txt ] || { \
	  echo "make trimstats: no $(MODEL_RUNS)/tt/model_params_quiet.txt: run make model-params first"; exit 1; }
	$(PYTHON) model/records.py trimstats --params $(MODEL_RUNS)/tt/model_params_quiet.txt

# model-range: the model bench in range high (8 pC) at the same four corners, two at a
# time, each run in build/model/range/CORNER/ and signoff's output beside it in CORNER.log; the
# table of gain_agree_pct (build/model/range/range.txt); it fails unless every run printed
# its figure in range high, and when a run's row missed (signoff's exit status)
.PHONY: model-range
model-range:
	@mkdir -p build/model/range
	@for c in $(MODEL_CORNERS); do rm -rf build/model/range/$$c build/model/range/$$c.log build/model/range/$$c.rc; done
	@run() { $(SIGNOFF) sim signoff/pisco.toml model --corner $$1 --samples 0 --at range=1 \
	    --out build/model/range/$$1 > build/model/range/$$1.log 2>&1; echo $$? > build/model/range/$$1.rc; }; \
	( run tt; run ss_hot ) & ( run ss_cold; run ff_hot ) & wait; \
	bad=""; for c in $(MODEL_CORNERS); do echo "== $$c (signoff exit $$(cat build/model/range/$$c.rc))"; \
	  cat build/model/range/$$c.log; [ "$$(cat build/model/range/$$c.rc)" = 0 ] || bad="$$bad $$c"; done; \
	$(PYTHON) model/records.py range --runs build/model/range --out build/model/range || exit 1; \
	if [ -n "$$bad" ]; then echo "make model-range: signoff sim exited non-zero at:$$bad"; exit 1; fi

# the 10 ms sleep at 70 C, outside CI (signoff/dev_records.toml): the floating nodes'
# droop and the wake after it, at ss_hot and ff_hot side by side; each run's figures
# and log in build/records/sleep_long/CORNER.log
.PHONY: sleep-long
SLEEP_CORNERS := ss_hot ff_hot
sleep-long:
	@mkdir -p build/records/sleep_long
	@for c in $(SLEEP_CORNERS); do \
	  ( $(SIGNOFF) sim signoff/dev_records.toml sleep_long --corner $$c --samples 0 \
	      --out build/records/sleep_long/$$c > build/records/sleep_long/$$c.log 2>&1; \
	    echo $$? > build/records/sleep_long/$$c.rc ) & \
	done; wait; \
	bad=""; for c in $(SLEEP_CORNERS); do echo "== $$c"; cat build/records/sleep_long/$$c.log; \
	  [ "$$(cat build/records/sleep_long/$$c.rc)" = 0 ] || bad="$$bad $$c"; done; \
	if [ -n "$$bad" ]; then echo "make sleep-long: failed at:$$bad"; exit 1; fi

# range high, outside CI: the cycle bench's 40 mismatch seeds at ss_cold (settling and
# common mode in each seed, the rows settling_mc and cm_mc held at range=1); and the
# largest photodiode current that the output follows, at the four corners in each range
.PHONY: cycle-range pd-max
cycle-range:
	@mkdir -p build/records
	$(SIGNOFF) sim signoff/pisco.toml cycle --corner ss_cold --samples 40 --at range=1 \
	  --out build/records/cycle_range > build/records/cycle_range.log 2>&1; rc=$$?; \
	cat build/records/cycle_range.log; \
	if [ $$rc != 0 ]; then echo "make cycle-range: a seed missed a row or a run failed"; exit 1; fi

PD_CORNERS := tt ss_cold ss_hot ff_hot
pd-max:
	@mkdir -p build/records/pd_max
	@for c in $(PD_CORNERS); do \
	  ( $(SIGNOFF) sim signoff/dev_records.toml pd_max --corner $$c --samples 0 --at range=0,1 \
	      --out build/records/pd_max/$$c > build/records/pd_max/$$c.log 2>&1; \
	    echo $$? > build/records/pd_max/$$c.rc ) & \
	done; wait; \
	bad=""; for c in $(PD_CORNERS); do echo "== $$c"; cat build/records/pd_max/$$c.log; \
	  [ "$$(cat build/records/pd_max/$$c.rc)" = 0 ] || bad="$$bad $$c"; done; \
	if [ -n "$$bad" ]; then echo "make pd-max: failed at:$$bad"; exit 1; fi

# the circuit fault that moves a figure of the model, shown outside CI: the model bench
# at tt in a copy of the project (build/fault_model/: the tracked files and the built
# layouts' netlists) with tests/faults/cascode_tap.patch applied and the bias block
# extracted again; the copy's own run
# folder is build/fault_model/build/signoff/pisco.sim.model/
.PHONY: fault-model
fault-model: pex
	rm -rf build/fault_model && mkdir -p build/fault_model/build
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C build/fault_model
	cp -r build/pex build/gds build/fault_model/build/
	cd build/fault_model && patch -p1 < tests/faults/cascode_tap.patch && \
	  $(MAKE) -B build/gds/pisco_bias.gds build/pex/pisco_bias.spice && \
	  $(SIGNOFF) sim signoff/pisco.toml model --corner tt --samples 0
