SIGNOFF ?= signoff
CONFIG := signoff/corbi.toml
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all test filter bench signoff ci sweeps clean

all: logic test

# the main job: the whole filter at one corner, printing its figures
filter: logic layout
	$(SIGNOFF) sim $(CONFIG) filter --corner $(CORNER)

# any one bench while designing: make bench BENCH=thd CORNER=ss_cold
bench: logic layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

signoff: logic layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

ci: test signoff

include $(wildcard mk/*.mk)

clean:
	rm -rf build
