# tatrelock-clockgen build and benches
CORNER ?= typ
VENV := .venv
STAMP := $(VENV)/.installed
PACKAGES := numpy scipy matplotlib pytest cocotb
CONFIG := signoff/clockgen.toml

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all setup loop test rtl dco tdc decks layout signoff clean

all: loop

setup: $(STAMP)

$(STAMP):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

-include rtl/rtl.mk

# closed loop at one corner: the lock run and the relock run side by side, every figure printed
# signoff sim shows nothing of the bench until it ends, so the bench's log is followed while it runs. It exits 1
# for a missed row as for a failed bench, so the target takes the bench's own exit status from its run folder.
LOOP_OUT := build/loop/$(CORNER)
LOOP_RUN := $(LOOP_OUT)/spec/loop/$(CORNER)
loop: setup rtl layout
	rm -rf $(LOOP_OUT) $(LOOP_OUT).txt
	@mkdir -p $(dir $(LOOP_OUT))
	@signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_OUT) > $(LOOP_OUT).txt 2>&1 & sim=$$!; \
	tail -F -n +1 -s 2 --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null; \
	wait $$sim; echo "signoff sim exited with $$?; its verdicts:"; cat $(LOOP_OUT).txt; \
	status=$$(cat $(LOOP_RUN)/bench_status 2>/dev/null); \
	if [ "$$status" != 0 ]; then echo "loop bench: exit status '$$status' in $(LOOP_RUN)/bench_status" >&2; exit 1; fi

dco: setup
	signoff sim $(CONFIG) dco --corner $(CORNER) --samples 0

tdc: setup
	signoff sim $(CONFIG) tdc --corner $(CORNER)

# DCO tables of the logic bench at one corner, tests/cases/dco_table_CORNER.json (about 20 minutes of CPU)
.PHONY: tables
tables: setup
	python3 -m clockgen.tables --corner $(CORNER)

# block decks that are not sign-off benches
decks: setup
	for deck in divider retime outbuf; do \
		python3 -m clockgen.deck benches/$$deck.sp --corner $(CORNER) || exit 1; \
	done

# retime and TDC sweep across the balance point at one corner
.PHONY: sweep
sweep: setup
	python3 -m clockgen.deck benches/retime_tdc.sp --corner $(CORNER)

# drawn fine stage
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/gds/dco_fine.gds

build/gds/dco_fine.gds: layout/dco_fine.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/dco_fine.py -rd output=$@

.PHONY: layout-plot
layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py

test: setup rtl
	python3 -m pytest -q tests

# Every run starts at once, because sign-off orders them by the specification's rows, the DCO's first, and
# the loop bench's relock runs set the wall time. The other benches run at a lower priority, and so does the
# drawn fine stage's sign-off beside it.
SIGNOFF_JOBS := 20
signoff: setup rtl layout
	nice -n 10 signoff run signoff/dco_fine.toml -j 3 > build/signoff-dco_fine.log 2>&1 & drawn=$$!; \
	signoff run signoff/clockgen.toml -j $(SIGNOFF_JOBS); loop=$$?; \
	wait $$drawn; fine=$$?; cat build/signoff-dco_fine.log; \
	test $$loop -eq 0 && test $$fine -eq 0

clean:
	rm -rf build
