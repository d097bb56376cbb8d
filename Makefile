# mudlark-gain
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise sparam tran follower esd esd_out ramp powerdown trim_bit trim_swing

.PHONY: all typical check test signoff sizing layout layout-plot crossings two-tone wake-tone wake-windows plots wake-plot trim-plot clean

all: typical

typical: layout
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0

check: layout test signoff

test:
	tclsh tests/all.tcl

# Each configuration is run whole; SIGNOFF FAIL stops the make.
signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

sizing:
	tclsh sizing/size_input.tcl

# The drawn core and followers, from the kit's device generators; Magic writes each device's .mag
# beside the GDS. layout/lna_follower.tcl draws lna_follower and lna_diff_follower.
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
DRAWN := lna_core lna_follower
GDS := lna_core lna_follower lna_diff_follower
layout:
	mkdir -p build/layout
	cd build/layout && rm -f $(addsuffix .gds,$(GDS))
	@for script in $(DRAWN); do \
		echo "magic layout/$$script.tcl"; \
		(cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
			../../layout/$$script.tcl < /dev/null > $$script.log 2>&1) || { tail -n 20 build/layout/$$script.log; exit 1; }; \
		! grep -i '^error' build/layout/$$script.log || { echo "layout/$$script.tcl stopped on an error" >&2; exit 1; }; \
	done
	@for cell in $(GDS); do \
		test -s build/layout/$$cell.gds || { echo "Magic wrote no build/layout/$$cell.gds" >&2; exit 1; }; \
	done

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/lna_core.gds doc/lna_core_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/lna_follower.gds doc/lna_follower_layout.png

# Crossing corners outside CI, recorded in doc/crossings.rst
crossings:
	tclsh crossings/run.tcl

# Extracted two-tone run at tt outside CI, recorded in doc/two_tone.rst
two-tone: layout
	tclsh records/two_tone.tcl

# The wake-up with a -40 dBm tone throughout, at tt outside CI (about half an hour), recorded in doc/failures.rst
wake-tone: layout
	signoff sim benches/wake.toml wake_tone --corner tt --samples 0

# The power-down testbenches' windows, found once at tt; their figures are written into
# benches/powerdown.sp and benches/diff_powerdown.sp by hand.
wake-windows: layout
	signoff sim benches/wake.toml windows --corner tt --samples 0
	signoff sim benches/diff_wake.toml windows --corner tt --samples 0

# Datasheet plots of the extracted core at tt, drawn by gnuplot into doc/
plots: layout-plot
	@command -v gnuplot > /dev/null || if [ "$$(id -u)" = 0 ]; then apt-get install -y gnuplot-nox; \
		else sudo apt-get install -y gnuplot-nox; fi
	tclsh records/plots.tcl

# The wake-up curve alone, while the compression record's large tones do not run (signoff/pending)
wake-plot: layout-plot
	@command -v gnuplot > /dev/null || if [ "$$(id -u)" = 0 ]; then apt-get install -y gnuplot-nox; \
		else sudo apt-get install -y gnuplot-nox; fi
	tclsh records/plots.tcl wake

# High gain at ss_hot before and after calibration alone, while the compression record's large tones do not run
trim-plot: layout
	@command -v gnuplot > /dev/null || if [ "$$(id -u)" = 0 ]; then apt-get install -y gnuplot-nox; \
		else sudo apt-get install -y gnuplot-nox; fi
	tclsh records/plots.tcl trim

clean:
	rm -rf build
