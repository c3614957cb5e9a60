# lipwmfront jobs
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG ?= signoff/lipwmfront.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= transfer
CORNER ?= tt
CORNERS := tt ss_1p08v_0c ff_1p32v_70c

.PHONY: all bench channel signoff pytest test readme clean

all: rtl layout

# commit of a run, and whether the tree had uncommitted changes; nothing when git can't tell
record_commit = { git rev-parse --short HEAD && { git status --porcelain | grep -q . \
  && echo "with uncommitted changes" || true; }; } > $(1) 2> /dev/null || true

include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk
include mk/datasheet.mk
include mk/flow.mk
include mk/records.mk
include mk/model.mk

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
	  cp build/signoff/run_commit build/signoff/$$(basename $$config .toml)/run_commit; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff pytest

# results tables of the README: signoff's own spec/table.md of the last whole run, copied in
RUN_TABLES := $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))/spec/table.md)

readme:
	@for table in $(RUN_TABLES); do test -s $$table || { echo "readme: no $$table; run make signoff first" >&2; exit 1; }; done
	@test -s build/signoff/run_commit || { echo "readme: no commit recorded for the run" >&2; exit 1; }
	@{ sed '/<!-- results table: begin -->/q' README.md; \
	  echo; \
	  echo "Copied by \`make readme\` from signoff's spec/table.md of \`make signoff\` at commit $$(paste -sd' ' build/signoff/run_commit)."; \
	  for table in $(RUN_TABLES); do \
	    report=$$(dirname $$(dirname $$table))/report.json; \
	    verdict=$$($(PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))["verdict"])' $$report) || exit 1; \
	    echo; echo "$$table (verdict SIGNOFF $$verdict):"; echo; cat $$table; done; \
	  echo; \
	  sed -n '/<!-- results table: end -->/,$$p' README.md; } > build/README.md.new
	@mv build/README.md.new README.md

clean:
	rm -rf build spec
