# ----------------------------------------------------------------------------
# Makefile  gm/ID tables for the sky130 devices
# ----------------------------------------------------------------------------

PYTHON ?= python3
DECKS  := $(wildcard *.sp)

.PHONY: tables clean

tables: tables/summary.tsv

tables/summary.tsv: gmid.py $(DECKS)
	$(PYTHON) gmid.py

clean:
	rm -rf build
