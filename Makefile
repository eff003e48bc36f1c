# ----------------------------------------------------------------------------
# Makefile  meilo-mixer build, typical run and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := conv supply twotone noise
TOOLS   := ngspice openvaf magic netgen klayout signoff taskset
STAMP   := build/requirements.stamp
LOGS    := build/logs

.PHONY: all tables gds osdi rebuild tools typical bits trim trim-record trim30 band resolution settling block-timing iq-before iq-trim crossings tempco model-curve model-band plots test pytest signoff clean

all: tables gds osdi

# Python packages, installed once into $(PYTHON)
$(STAMP): requirements.txt
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

# Tools and kit that the benches and signoff need
tools:
	@status=0; \
	for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (not on PATH)" >&2; status=1; }; \
	done; \
	if [ -z "$$PDK_ROOT" ]; then echo "missing kit: sky130A (PDK_ROOT is not set)" >&2; status=1; \
	elif [ ! -d "$$PDK_ROOT/sky130A" ]; then echo "missing kit: sky130A (not in PDK_ROOT=$$PDK_ROOT)" >&2; status=1; fi; \
	exit $$status

tables: $(STAMP)
	$(MAKE) -C gmid tables PYTHON=$(PYTHON)

# Layouts of the core and the three blocks beside it
BLOCKS := lo_buffer boost bias
gds: $(STAMP)
	$(PYTHON) layout/core.py build/gds/mixer_core.gds
	@for block in $(BLOCKS); do \
	  echo "$(PYTHON) layout/$$block.py build/gds/$$block.gds"; \
	  $(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; \
	done

# Verilog-A mixer model
osdi:
	mkdir -p build/model
	openvaf model/mixer.va -o build/model/mixer.osdi

# Everything from source, whatever the timestamps
rebuild: $(STAMP)
	$(MAKE) -C gmid -B tables PYTHON=$(PYTHON)

# Mixer at the typical corner
typical: tools all
	@for bench in $(TYPICAL); do \
	  signoff sim signoff/mixer.toml $$bench --corner tt --out build/typical/$$bench || exit 1; \
	done

# Trim bit weights and code span of the loads, schematic, no mismatch
bits: tools $(STAMP)
	signoff sim signoff/records/bits.toml bits --corner tt,slow,fast -j 3 --out build/bits

# Trim of the five mismatch samples at typical
trim: tools all
	signoff sim signoff/mixer.toml trim --corner tt --samples 5 --out build/trim

# Trim record of the five samples at tt: transistor search, code 16 and the trim line
trim-record: tools all
	signoff sim signoff/records/trimrecord.toml trim --corner tt --samples 5 -j 5 --out build/trim_record
	$(PYTHON) -m analysis.trimsummary record build/trim_record signoff/records/trim_record.md --command "make trim-record"

# CI trim of 30 fixed-seed samples at tt with the transistor search beside it,
# its summary and IIP2 histogram
TRIM30_SAMPLES ?= 30
trim30: tools all
	signoff sim signoff/records/trim30.toml trim --corner tt --samples $(TRIM30_SAMPLES) -j 8 --out build/trim30
	$(PYTHON) -m analysis.trimsummary samples build/trim30 signoff/records/trim30.md --command "make trim30"
	$(PYTHON) doc/plots.py hist build/trim30 doc/trim30.png

# Model IIP2 across the band on the five samples at tt, as the trim points at tt run it
band: tools all
	signoff sim signoff/records/band.toml band --corner tt --samples 5 -j 5 --out build/band

# Trimmed samples on 2 us records, for the resolution of the IIP2 figures
resolution: tools all
	signoff sim signoff/records/resolution.toml trim --corner tt --samples 5 -j 5 --out build/resolution

# Trimmed IM2 against the two-tone window's start, samples 1 to 3 at tt and 1 and 2 at slow
settling: tools all
	signoff sim signoff/records/settling.toml trim --corner tt --samples 3 -j 3 --out build/settling/tt
	signoff sim signoff/records/settling.toml trim --corner slow --samples 2 -j 2 --out build/settling/slow

# Model code and parameters against the block sessions' timing and gate tones
block-timing: tools all
	signoff sim signoff/records/blocktiming.toml trim --corner tt --samples 5 -j 5 --out build/block_timing

# I/Q errors at slow and fast with gain code 8 and then the held code
iq-before: tools all
	signoff sim signoff/records/iqbefore.toml iqtrim --corner slow,fast --samples 5 -j 8 --out build/iq_before

# IIP2 trim of both I/Q channels at tt: each channel's model code, then one two-tone run
iq-trim: tools all
	signoff sim signoff/records/iqiip2.toml iqiip2 --corner tt --samples 5 -j 5 --out build/iq_trim
	$(PYTHON) -m analysis.trimsummary iq build/iq_trim signoff/records/iq_trim.md --command "make iq-trim"

# Conv and supply at the corner crossings, outside CI
crossings: tools $(STAMP)
	mkdir -p build/crossings
	$(PYTHON) benches/crossings.py

# Held-code IIP2 with the res_xhigh_po temperature coefficient, outside CI
tempco: tools $(STAMP)
	signoff sim signoff/records/tempco.toml span --corner tt --at temp=-40,27,85 -j 3 --out build/tempco/span_tt
	signoff sim signoff/records/tempco.toml span --corner slow,fast -j 2 --out build/tempco/span_corners
	signoff sim signoff/records/tempco.toml tempco --corner slow,fast --samples 5 -j 3 --out build/tempco/held

# Model against transistors: IIP2 over the codes, and at the band edges
model-curve: tools all
	signoff sim signoff/records/model.toml curve --corner tt --samples 2 -j 2 --out build/model_records/curve

model-band: tools all
	signoff sim signoff/records/model.toml band --corner tt --samples 2 -j 2 --out build/model_records/band

# Datasheet plots from recorded runs (RUN is a signoff run of signoff/mixer.toml)
RUN      ?= build/signoff/mixer
CURVE    ?= build/model_records/curve/spec/curve/tt_sample_1
SPECTRUM ?= $(CURVE)/twotone_900_17/twotone.dat
plots: $(STAMP)
	$(PYTHON) doc/plots.py trim $(CURVE)/curve.csv doc/trim_curve.png
	$(PYTHON) doc/plots.py spectrum $(SPECTRUM) doc/twotone_spectrum.png
	$(PYTHON) doc/plots.py corners $(RUN)/spec/twotone doc/corners.png
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with klayout} layout/plot.py doc/layout.png build/gds/mixer_core.gds $(BLOCKS:%=build/gds/%.gds)

# Unit tests, then every signoff configuration
test: tools rebuild gds osdi pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

# Configurations, each to $(LOGS)/NAME.log, then the logs in turn
# signoff runs as many points at once as it sees cores, so configurations
# side by side put two or three runs on a core, which cost about a quarter
# more CPU. From six cores on, the I/Q configuration keeps to the last
# quarter of the cores and the mixer shares the rest, side by side. Below
# six cores they run one after another, each on every core. The core's and
# the blocks' configurations are single-threaded checks and three short
# points each, so they start at once beside the others on every machine.
CORE_SPLIT := $(shell $(PYTHON) -c "import os; c = sorted(os.sched_getaffinity(0)); k = len(c) // 4 if len(c) >= 6 else 0; cut = len(c) - k; print(','.join(map(str, c[:cut])), ','.join(map(str, c[cut:] or c)), 'yes' if k else 'no')")
MAIN_CORES := $(word 1,$(CORE_SPLIT))
IQ_CORES   := $(word 2,$(CORE_SPLIT))
SIDE       := $(word 3,$(CORE_SPLIT))
LARGE      := $(filter signoff/iq.toml signoff/mixer.toml,$(CONFIGS))
SMALL      := $(filter-out $(LARGE),$(CONFIGS))

signoff: tools $(STAMP)
	@mkdir -p $(LOGS) && rm -f $(LOGS)/*.rc
	@run() { \
	  log=$(LOGS)/$$(basename $$1 .toml); \
	  echo "signoff run $$1 on cores $$2 > $$log.log ($$(date +%T))"; \
	  taskset -c $$2 signoff run $$1 >$$log.log 2>&1 </dev/null; echo $$? >$$log.rc; \
	}; \
	for config in $(SMALL); do run $$config $(MAIN_CORES) & done; \
	for config in $(LARGE); do \
	  cores=$(MAIN_CORES); [ "$$config" = signoff/iq.toml ] && cores=$(IQ_CORES); \
	  if [ "$(SIDE)" = yes ]; then run $$config $$cores & else run $$config $$cores; fi; \
	done; \
	wait; \
	failed=""; \
	for config in $(CONFIGS); do \
	  log=$(LOGS)/$$(basename $$config .toml); \
	  code=$$(cat $$log.rc 2>/dev/null || echo "none"); \
	  echo; \
	  echo "# ----------------------------------------------------------------------------"; \
	  echo "# $$config  exit $$code  ($$log.log)"; \
	  echo "# ----------------------------------------------------------------------------"; \
	  cat $$log.log; \
	  [ "$$code" = 0 ] || failed="$$failed $$config"; \
	done; \
	echo; \
	[ -z "$$failed" ] || { echo "signoff run failed:$$failed"; exit 1; }
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
	$(MAKE) -C gmid clean
