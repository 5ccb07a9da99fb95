# APU GMC Ladder

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN := signoff/apu_gmc_ladder.toml
MAIN5 := signoff/apu_gmc_ladder5.toml
FULL5 := crossings/ladder5_full.toml
CORNER ?= tt
BENCH ?= ac
VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)

.PHONY: all setup main main5 ladder5-full bench5 bench gm trim trimcodes model-records layout cmgain crossings overload datasheet test signoff check clean

all: main

# set up the Python environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# main job: response and full-scale tone at typical
main: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN) ac --corner tt --samples 0
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN) tone --corner tt --samples 0

# fifth order's main job: response and full-scale tone (with the start-up) at typical in both ranges
main5: setup
	for range in 0 1; do PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN5) ac --corner tt --at low_range=$$range --out build/main5/ac$$range || exit 1; done
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(FULL5) transient --corner tt --at low_range=0 --out build/main5/transient0
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(FULL5) transient10 --corner tt --at low_range=1 --out build/main5/transient1

# one fifth-order bench at one corner in one range, e.g. make bench5 BENCH=noise CORNER=ss_cold RANGE=1
RANGE ?= 0
bench5: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(FULL5) $(BENCH) --corner $(CORNER) --at low_range=$(RANGE) --out build/bench5/$(BENCH)_$(CORNER)_$(RANGE)

# every fifth-order row in both ranges at the three corners, with mismatch, outside CI
ladder5-full: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(FULL5)

# one bench at one corner, e.g. make bench BENCH=noise CORNER=ss_cold
bench: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN) $(BENCH) --corner $(CORNER)

# dc transconductance of one cell at every corner
gm: setup layout
	for corner in tt ss_cold ff_hot; do PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN) gm --corner $$corner || exit 1; done

# trim bank switches, off capacitance and noise at every corner
trim: setup layout
	for corner in tt ss_cold ff_hot; do PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN) trim --corner $$corner || exit 1; done

# cutoff of every trim code at tt, for the datasheet's trim table
trimcodes: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN) trimcodes --corner tt --samples 0 --out build/trimcodes

# drawn blocks and their pictures, rebuilt every time because they take seconds
DRAWN := gmc_int1 gmc_int2 gmc_int3 gmc_buf
layout:
	for block in $(DRAWN); do \
		$(KLAYOUT) layout/$$block.py build/gds/$$block.gds || exit 1; \
		$(KLAYOUT) layout/png.py build/gds/$$block.gds doc/$${block}_layout.png $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; \
	done

# every bench at the 16 crossing points and the +7 % passive point, outside CI
# RESUME=1 reuses every run in build/crossings that finished (output and exit status written)
JOBS ?= 2
POINTS ?=
BENCHES ?=
RESUME ?=
crossings: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) crossings/run.py --jobs $(JOBS) --points "$(POINTS)" --benches "$(BENCHES)" --out build/crossings $(if $(RESUME),--resume)

# common-mode gain of a termination cell at every corner
cmgain: setup layout
	for corner in tt ss_cold ff_hot; do signoff sim $(MAIN) cmgain --corner $$corner --samples 0 --out build/cmgain/$$corner || exit 1; done

# overload recovery at the specification's corners
overload: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) crossings/run.py --benches overload --points "tt ss_cold ff_hot" --jobs $(JOBS) --out build/overload

# model parameters at every corner, then its long records
model-records: setup layout
	for corner in tt ss_cold ff_hot; do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN) model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
		run=build/model/$$corner/spec/model/$$corner; \
		overload=$$(sed -n 's/^model_overload_mv = //p' $$run/command.log); \
		test -n "$$overload" || { echo "error: no model_overload_mv in $$run/command.log"; exit 1; }; \
		$(PYTHON) model/records.py $$run/model.params --out build/model_records/$$corner --max-amplitude $$(echo "$$overload" | awk '{print $$1/1000}') || exit 1; \
	done

# datasheet tables and plots from the last whole run and the model's records, e.g.
# make datasheet RUN='`.ci/run` of commit abc1234'
# A plot whose input file does not exist is skipped with a note.
RUN ?=
MODEL_RUN ?= `make model-records`
MODEL_RECORDS ?= build/model_records
SPEC_RUNS ?= build/signoff/apu_gmc_ladder/spec
RESPONSES := $(foreach corner,tt ss_cold ff_hot,$(if $(wildcard $(SPEC_RUNS)/ac/$(corner)/ac_response.txt),--response $(corner)=$(SPEC_RUNS)/ac/$(corner)/ac_response.txt))
datasheet: setup
	@test -n '$(RUN)' || { echo "error: name the run that made $(SPEC_RUNS), e.g. RUN='\`.ci/run\` of commit abc1234'" >&2; exit 1; }
	$(PYTHON) doc/datasheet_tables.py $(SPEC_RUNS)/values.csv --run '$(RUN)'
	$(PYTHON) doc/plots.py --run '$(RUN)' --out doc $(RESPONSES) \
		$(addprefix --noise ,$(wildcard $(SPEC_RUNS)/noise/tt/noise_density.txt)) \
		$(addprefix --adc ,$(wildcard $(SPEC_RUNS)/adcthd/tt/adc_5k.txt))
	$(PYTHON) doc/plots.py --run '$(MODEL_RUN)' --out doc \
		$(foreach corner,tt ss_cold ff_hot,$(if $(wildcard $(MODEL_RECORDS)/$(corner)/thd_vs_amplitude.csv),--model-thd $(corner)=$(MODEL_RECORDS)/$(corner)/thd_vs_amplitude.csv)) \
		$(addprefix --model-noise ,$(wildcard $(MODEL_RECORDS)/tt/noise_density.csv))

# pytest on the project's own scripts
test: setup
	$(PYTHON) -m pytest -v tests

# signoff run on every configuration, then the pending list
# The two whole filters each need about as many core-minutes. On four cores or
# more they run at once, each held to one half of the cores (signoff sizes its
# pool of runs to the cores it may use), so that neither leaves cores idle
# while its last long runs finish; on fewer cores they run one after the
# other. The drawn blocks' configurations are short and run at once after
# them. Each configuration writes its own log, printed in turn.
BLOCK_CONFIGS := $(filter-out $(MAIN) $(MAIN5),$(CONFIGS))
# each configuration's wall and CPU time go to build/signoff-logs/NAME.time
SIGNOFF_RUN = /usr/bin/time -f '%e s wall, %U s user, %S s sys' -o build/signoff-logs/$(1).time env PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run
signoff: setup layout
	@rm -rf build/signoff-logs; mkdir -p build/signoff-logs; \
	halves=$$(python3 -c 'import os; c = sorted(os.sched_getaffinity(0)); h = len(c)//2; print(",".join(map(str, c[:h])), ",".join(map(str, c[h:]))) if len(c) >= 4 else print("")'); \
	if [ -n "$$halves" ]; then \
		set -- $$halves; \
		echo "signoff: $(MAIN) on cores $$1 and $(MAIN5) on cores $$2, at once"; \
		( taskset -c $$1 $(call SIGNOFF_RUN,main) $(MAIN) > build/signoff-logs/main.log 2>&1; echo $$? > build/signoff-logs/main.rc ) & \
		( taskset -c $$2 $(call SIGNOFF_RUN,main5) $(MAIN5) > build/signoff-logs/main5.log 2>&1; echo $$? > build/signoff-logs/main5.rc ) & \
		wait; \
	else \
		echo "signoff: $(MAIN) and $(MAIN5) one after the other"; \
		$(call SIGNOFF_RUN,main) $(MAIN) > build/signoff-logs/main.log 2>&1; echo $$? > build/signoff-logs/main.rc; \
		$(call SIGNOFF_RUN,main5) $(MAIN5) > build/signoff-logs/main5.log 2>&1; echo $$? > build/signoff-logs/main5.rc; \
	fi; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(call SIGNOFF_RUN,$$name) $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.rc ) & \
	done; \
	wait; \
	passed=0; failed=0; \
	for entry in $(MAIN):main $(MAIN5):main5 $(foreach c,$(BLOCK_CONFIGS),$(c):$(basename $(notdir $(c)))); do \
		config=$${entry%%:*}; name=$${entry##*:}; \
		echo "signoff run $$config"; \
		cat build/signoff-logs/$$name.log; \
		echo "time of signoff run $$config: $$(cat build/signoff-logs/$$name.time 2>/dev/null)"; \
		if [ "$$(cat build/signoff-logs/$$name.rc 2>/dev/null)" = 0 ]; then passed=$$((passed+1)); else echo "error: signoff run $$config did not pass"; failed=$$((failed+1)); fi; \
	done; \
	echo "pending items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	echo "signoff: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

# tests, then the whole sign-off
check: test signoff

clean:
	rm -rf build $(VENV)
