# ----------------------------------------------------------------------------
# Makefile  meilo-mixer build, typical run and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := conv supply twotone noise

.PHONY: all tables gds osdi rebuild typical trim resolution crossings tempco model-curve model-band plots test pytest signoff clean

all: tables gds osdi

tables:
	$(MAKE) -C gmid tables PYTHON=$(PYTHON)

# Core layout
gds:
	$(PYTHON) layout/core.py build/gds/mixer_core.gds

# Verilog-A mixer model
osdi:
	mkdir -p build/model
	openvaf model/mixer.va -o build/model/mixer.osdi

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

# Trimmed samples on 2 us records, for the resolution of the IIP2 figures
resolution: all
	signoff sim signoff/records/resolution.toml trim --corner tt --samples 5 -j 5 --out build/resolution

# Conv and supply at the corner crossings, outside CI
crossings:
	mkdir -p build/crossings
	$(PYTHON) benches/crossings.py

# Held-code IIP2 with the res_xhigh_po temperature coefficient, outside CI
tempco:
	signoff sim signoff/records/tempco.toml span --corner tt --at temp=-40,27,85 -j 3 --out build/tempco/span_tt
	signoff sim signoff/records/tempco.toml span --corner slow,fast -j 2 --out build/tempco/span_corners
	signoff sim signoff/records/tempco.toml tempco --corner slow,fast --samples 5 -j 3 --out build/tempco/held

# Model against transistors: IIP2 over the codes, and at the band edges
model-curve: all
	signoff sim signoff/records/model.toml curve --corner tt --samples 2 -j 2 --out build/model_records/curve

model-band: all
	signoff sim signoff/records/model.toml band --corner tt --samples 2 -j 2 --out build/model_records/band

# Datasheet plots from recorded runs (RUN is a signoff run of signoff/mixer.toml)
RUN      ?= build/signoff/mixer
CURVE    ?= build/model_records/curve/spec/curve/tt_sample_1
SPECTRUM ?= $(CURVE)/twotone_900_20/twotone.dat
plots:
	$(PYTHON) doc/plots.py trim $(CURVE)/curve.csv doc/trim_curve.png
	$(PYTHON) doc/plots.py spectrum $(SPECTRUM) doc/twotone_spectrum.png
	$(PYTHON) doc/plots.py corners $(RUN)/spec/twotone doc/corners.png
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with klayout} layout/plot.py build/gds/mixer_core.gds doc/layout.png

# Unit tests, then every signoff configuration
test: rebuild gds osdi pytest signoff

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
