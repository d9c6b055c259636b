CONFIG := signoff/savro.toml
JOBS ?= 8

.PHONY: run test pytest signoff cases results runtable lock design layout mismatch eco_change plots datasheet records plan powerup

run:
	signoff sim $(CONFIG) regulate --corner typical --at eco=0 --at iload=1e-4 -j 1

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# Every configuration in signoff/, the drawn cells first
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j $(JOBS) | tee build/signoff-$$name.log; \
	done
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "signoff: $$name did not pass"; exit 1; }; \
	done

cases:
	python3 tests/cases/make_cases.py

RUN ?= make test
results:
	python3 -m savro.results README.md "$(RUN)" $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))/report.json)

# The datasheet's plots and tables from a signoff build (BUILD=/path/to/build for another run)
BUILD ?= build
plots:
	python3 -m savro.plots $(BUILD) doc --run "$(RUN)"

datasheet:
	python3 -m savro.datasheet doc/datasheet.md "$(RUN)" $(BUILD)

# Records too long for CI, on the model with the block data of a signoff build: lock error over load, range
# and mismatch, wakes and their energy, and the ripple spectrum (doc/model_ripple.png)
records:
	python3 -m savro.records $(BUILD) doc

# The packet and light-load plan on the model with the block data of a signoff build: margins, held runs, the
# load step and wakes for each step of the plan (doc/model_plan.png)
plan:
	python3 -m savro.plan $(BUILD) doc

# The cell coming up with EN strapped high, on the model with the block data of a signoff build
powerup:
	python3 -m savro.powerup $(BUILD)

# Each simulation's length and CPU time in the last signoff runs, for the design notes' run table
runtable:
	python3 -m savro.runtable build/signoff $(foreach config,$(CONFIGS),$(basename $(notdir $(config))))

lock:
	rsync -rl --exclude pending ../shared/lock/ .

BENCH ?= replica_f
CORNER ?= typical
design:
	signoff sim benches/design.toml $(BENCH) --corner $(CORNER) -j 1

# Drawn cells, each built by Magic from layout/CELL.tcl into build/layout/CELL.gds
LAYOUT_CELLS = comp replica
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
		rm -f build/layout/$$cell.gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; exit 1; }; \
	done

# Economy held long, benches/design.toml's lock_error_eco_change: 200 us after a change from the fast range
# and 150 us after a wake, at 100 and 200 uA, typical, one core each; over an hour of CPU a run
eco_change: layout
	signoff sim benches/design.toml eco_change --corner typical --at iload=1e-4,2e-4 --at change=1,0 \
		-j 4 --out build/eco_change | tee build/eco_change.log

# Lock error under mismatch: the fixed-seed samples of benches/design.toml's lock_error_mismatch row,
# regulate at typical, fast range, 100 uA, one core each
SAMPLES ?= 4
mismatch: layout
	signoff sim benches/design.toml regulate --corner typical --at eco=0 --at iload=1e-4 \
		--samples $(SAMPLES) -j $(SAMPLES) --out build/mismatch | tee build/mismatch.log
