CONFIG := signoff/savro.toml
JOBS ?= 8

.PHONY: run test pytest signoff cases results lock design layout

run:
	signoff sim $(CONFIG) regulate --corner typical --at eco=0 --at iload=1e-4 -j 1

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

cases:
	python3 tests/cases/make_cases.py

results:
	python3 -m savro.results build/signoff/savro/report.json README.md

lock:
	rsync -rl --exclude pending ../shared/lock/ .

BENCH ?= replica_f
CORNER ?= typical
design:
	signoff sim benches/design.toml $(BENCH) --corner $(CORNER) -j 1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/replica.tcl
