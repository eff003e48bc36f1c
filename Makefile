# ----------------------------------------------------------------------------
# Makefile  meilo-mixer build, typical run and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := conv supply twotone noise

.PHONY: all tables gds osdi rebuild typical trim trim-record trim30 resolution crossings tempco model-curve model-band plots test pytest signoff clean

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

# Trim record of the five samples at tt: transistor search, code 16 and the trim line
trim-record: all
	signoff sim signoff/records/trimrecord.toml trim --corner tt --samples 5 -j 5 --out build/trim_record
	$(PYTHON) -m analysis.trimsummary record build/trim_record signoff/records/trim_record.md --command "make trim-record"

# CI trim of 30 fixed-seed samples at tt, its summary and IIP2 histogram
TRIM30_SAMPLES ?= 30
trim30: all
	signoff sim signoff/records/trim30.toml trim --corner tt --samples $(TRIM30_SAMPLES) -j 8 --out build/trim30
	$(PYTHON) -m analysis.trimsummary samples build/trim30 signoff/records/trim30.md --command "make trim30"
	$(PYTHON) doc/plots.py hist build/trim30 signoff/records/trim30_iip2.png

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
