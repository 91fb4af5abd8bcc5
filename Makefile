# tatrelock-clockgen build and benches
CORNER ?= typ
VENV := .venv
STAMP := $(VENV)/.installed
PACKAGES := numpy scipy matplotlib pytest cocotb
CONFIG := signoff/clockgen.toml

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all setup loop test rtl dco tdc decks signoff clean

all: loop

setup: $(STAMP)

$(STAMP):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

-include rtl/rtl.mk

# closed loop at one corner: the lock run and the relock run side by side, every figure printed
loop: setup rtl
	signoff sim $(CONFIG) loop --corner $(CORNER)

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

test: setup rtl
	python3 -m pytest -q tests

signoff: setup rtl
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
