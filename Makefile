# despadrx

SIGNOFF ?= signoff
CONFIG := signoff/despadrx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim test signoff check lock clean

all: check

# whole circuit at one corner, all its figures
sim:
	$(SIGNOFF) sim $(CONFIG) clock --corner $(CORNER)

test:
	tclsh tests/run.tcl

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

check: test signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
