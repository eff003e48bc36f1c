# ----------------------------------------------------------------------------
# Makefile  meilo-mixer build, typical run and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := conv supply twotone noise

.PHONY: all tables rebuild typical trim test pytest signoff clean

all: tables

tables:
	$(MAKE) -C gmid tables PYTHON=$(PYTHON)

# Everything from source, whatever the timestamps
rebuild:
	$(MAKE) -C gmid -B tables PYTHON=$(PYTHON)

# Mixer at the typical corner
typical: all
	@for bench in $(TYPICAL); do \
	  signoff sim signoff/mixer.toml $$bench --corner tt --out build/typical/$$bench || exit 1; \
	done

# Trim of the five mismatch samples at typical
trim: all
	signoff sim signoff/mixer.toml trim --corner tt --samples 5 --out build/trim

# Unit tests, then every signoff configuration
test: rebuild pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
	$(MAKE) -C gmid clean
