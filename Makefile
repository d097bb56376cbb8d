# mudlark-gain
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise sparam tran follower

.PHONY: all typical check test signoff sizing clean

all: typical

typical:
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0

check: test signoff

test:
	tclsh tests/all.tcl

# Each configuration is run whole; SIGNOFF FAIL stops the make.
signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

sizing:
	tclsh sizing/size_input.tcl

clean:
	rm -rf build
