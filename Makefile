# lipwmfront jobs
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG ?= signoff/lipwmfront.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= transfer
CORNER ?= tt

.PHONY: all bench channel signoff pytest test readme clean

all: rtl layout

# commit of a run, and whether the tree had uncommitted changes; nothing when git can't tell
record_commit = { git rev-parse --short HEAD && { git status --porcelain --untracked-files=no | grep -q . \
  && echo "with uncommitted changes" || true; }; } > $(1) 2> /dev/null || true

include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk

# one bench at one corner
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# main job: the whole channel with its controller at typical
channel: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# every configuration, whole; exits non-zero on FAIL or ERROR
signoff: all
	@mkdir -p build/signoff
	@$(call record_commit,build/signoff/run_commit)
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff rtl-test pytest

# results table of the README from the last whole run
readme:
	$(PYTHON) scripts/results_table.py build/signoff/lipwmfront README.md

clean:
	rm -rf build spec
