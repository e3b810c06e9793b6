#------------------------------------------------------------------------------
# Makefile  Set-up, loop run, tests and sign-off of criquad
#------------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
CORNER   ?= tt
APT      := python3-venv python3-numpy python3-matplotlib python3-pytest rsync make g++

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup model trim-law loop test check signoff pending clean

#------------------------------------------------------------------------------
# Tools
#------------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done:
	@if ! dpkg -s $(APT) >/dev/null 2>&1; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT); fi
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -c "import numpy, matplotlib, pytest"
	touch $@

#------------------------------------------------------------------------------
# Loop model around the Verilated logic
#------------------------------------------------------------------------------

model: setup
	$(MAKE) -s -C model

# Trim law registers' reset values, fitted on the recorded corner parameters
trim-law: model
	build/model/fit_trim tests/cases/params_tt.txt tests/cases/params_ss.txt tests/cases/params_ff.txt

include model/logic.mk
include $(sort $(wildcard benches/*.mk))
include flow/flow.mk

#------------------------------------------------------------------------------
# Main job: the transistor loop at one corner, and its lock transient plot
#------------------------------------------------------------------------------

loop: setup model cosim
	mkdir -p build/loop
	$(PYTHON) benches/pll.py loop --corner $(CORNER) --out build/loop/$(CORNER) | tee build/loop/$(CORNER).txt
	$(PYTHON) benches/plot_lock.py build/loop/$(CORNER)/loop_edges.csv doc/lock_transient_$(CORNER).png

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: setup model cosim
	$(PYTHON) -m pytest -q tests tb
	$(MAKE) -s -C model test

signoff: setup model cosim
	signoff run signoff/criquad.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

check: test
	@status=0; signoff run signoff/criquad.toml || status=$$?; $(MAKE) -s pending; exit $$status

clean:
	rm -rf build
