# Pawcap build, simulation and sign-off
#
#   make sim CORNER=tt CODE=s0a31b0      one code on the whole core
#   make test                            generated files, measurement tests, sign-off
#   make layout drc lvs pex              the drawn output array, its checks and its extracted netlist

SHELL := /bin/bash
CONFIG := signoff/pawcap.toml

# sim conditions, defaults from the corner
CORNER ?= tt
CODE ?= s0a31b0
VDD_tt := 1.2
VDD_slow := 1.08
VDD_fast := 1.32
T_tt := 27
T_slow := -40
T_fast := 85
VDD ?= $(VDD_$(CORNER))
VDD2 ?= $(shell awk 'BEGIN { print 2 * $(VDD) }')
T ?= $(T_$(CORNER))
SEED ?= 7

SPICE := $(wildcard spice/*.spice)
CORE_NETS := $(shell sed -n '/^xcore/,/pawcap$$/p' spice/bench/core.spice | sed 's/^xcore//; s/^+//; s/pawcap$$//')

GENERATED := benches/gen/stress_save.ctl benches/gen/stress_eval.ctl \
	benches/gen/stress_open_save.ctl benches/gen/stress_open_eval.ctl benches/gen/core_bare.spice \
	benches/gen/controls_pa.spice benches/gen/controls_count.spice \
	benches/gen/controls_ripple.spice benches/gen/controls_startup.spice benches/gen/controls_dc.spice \
	benches/gen/core_open.spice benches/gen/array_stress_save.ctl benches/gen/array_stress_eval.ctl

.PHONY: all rtl generated check-generated tcltest signoff test sim power settled sweep-phase mc ripple pending clean \
	layout drc lvs pex

all: rtl generated

# decoder for d_cosim
rtl: build/rtl/pawcap_decoder.vvp

build/rtl/pawcap_decoder.vvp: rtl/pawcap_decoder.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# drawn output array
# Magic returns 0 even when the script stops on an error, so the GDS is removed first and looked for after.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY_CONFIG := signoff/pa_array.toml

layout: build/layout/pa_array.gds

build/layout/pa_array.gds: layout/pa_array.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

# the kit's deck through sign-off, then LU.b judged on every part of the N+ diffusion
drc: layout
	signoff run $(ARRAY_CONFIG) --only drc
	python3 scripts/latchup.py build/layout/pa_array.gds

lvs: layout
	signoff run $(ARRAY_CONFIG) --only lvs

# Magic's extraction, and the same with each device's fingers merged, which every bench of
# the core simulates (a finger a device would cost the whole core about a quarter more CPU)
pex: build/extracted/pa_array_merged.spice

build/extracted/pa_array_merged.spice: build/layout/pa_array.gds scripts/mergefingers.tcl
	signoff extract $(ARRAY_CONFIG) pa_array
	tclsh scripts/mergefingers.tcl build/extracted/pa_array.spice $@

doc/pa_array.png: build/layout/pa_array.gds doc/pa_array_png.py
	$(PYTHON_EXE) doc/pa_array_png.py $< $@

# generated bench includes, committed
generated: $(GENERATED)

benches/gen/stress_save.ctl benches/gen/stress_eval.ctl &: $(SPICE) spice/bench/core.spice scripts/stress.tcl
	tclsh scripts/stress.tcl -top pawcap -instance xcore -nets "$(CORE_NETS)" -flat pa_array \
	    -save benches/gen/stress_save.ctl -check benches/gen/stress_eval.ctl $(SPICE)

benches/gen/stress_open_save.ctl benches/gen/stress_open_eval.ctl &: $(SPICE) spice/bench/core.spice scripts/stress.tcl
	tclsh scripts/stress.tcl -top pawcap -instance "" -nets "$(CORE_NETS)" -flat pa_array \
	    -save benches/gen/stress_open_save.ctl -check benches/gen/stress_open_eval.ctl $(SPICE)

ARRAY_NETS := $(shell sed -n '/^xcore/,/array_core$$/p' benches/array.sp | sed 's/^xcore//; s/^+//; s/array_core$$//')
ARRAY_SPICE := spice/level_shifter.spice spice/driver_low.spice spice/driver_high.spice spice/pa_array.spice \
	spice/bench/array_core.spice

benches/gen/array_stress_save.ctl benches/gen/array_stress_eval.ctl &: $(ARRAY_SPICE) benches/array.sp scripts/stress.tcl
	tclsh scripts/stress.tcl -top array_core -instance xcore -nets "$(ARRAY_NETS)" -flat pa_array \
	    -save benches/gen/array_stress_save.ctl -check benches/gen/array_stress_eval.ctl $(ARRAY_SPICE)

benches/gen/controls_pa.spice: scripts/controls.tcl
	tclsh scripts/controls.tcl pwl $@ 0=s0a0b0 0.3n=s0a31b0 4.4667n=s3a30b0 5.7167n=s3a16b0 \
	    6.9667n=s3a16b15 8.2167n=s3a1b30 9.8229n=s3a31b0 10.2396n=s4a31b0

benches/gen/controls_count.spice: scripts/controls.tcl
	tclsh scripts/controls.tcl pwl $@ 0=s0a0b0 2.8n=s0a4b0 5.3n=s0a9b0 7.8n=s0a13b0 \
	    10.3n=s0a18b0 12.8n=s0a22b0 15.3n=s0a27b0 17.8n=s0a31b0

benches/gen/controls_ripple.spice: scripts/controls.tcl
	tclsh scripts/controls.tcl pwl $@ 0=s0a0b0 0.3n=s0a31b0

benches/gen/controls_startup.spice: scripts/controls.tcl
	tclsh scripts/controls.tcl pwl $@ 0=s0a0b0

benches/gen/controls_dc.spice: scripts/controls.tcl
	tclsh scripts/controls.tcl dc $@

benches/gen/core_open.spice: spice/pawcap.spice spice/bench/core.spice scripts/opencore.tcl
	tclsh scripts/opencore.tcl $@ spice/pawcap.spice spice/bench/core.spice

benches/gen/core_bare.spice: spice/pawcap.spice spice/bench/core.spice scripts/opencore.tcl
	tclsh scripts/opencore.tcl -bare $@ spice/pawcap.spice spice/bench/core.spice

check-generated:
	rm -rf build/regen && mkdir -p build/regen
	cp -r benches build/regen/ && cp -r spice scripts Makefile build/regen/
	touch build/regen/scripts/*.tcl
	$(MAKE) -s -C build/regen generated
	diff -r benches/gen build/regen/benches/gen

# measurement and generator tests
tcltest:
	tclsh tests/all.tcl

# every configuration whole; SIGNOFF OPEN leaves the pending rows to the list
# The array's configuration (layout checks and three short runs) takes two cores beside the
# core's, whose last long runs leave cores idle. Both run to the end even when one fails.
ARRAY_CORES := 2
signoff: rtl layout pex
	@set -o pipefail; mkdir -p build; status=0; \
	signoff run $(ARRAY_CONFIG) -j $(ARRAY_CORES) > build/signoff-pa_array.log 2>&1 & array=$$!; \
	echo "== signoff run $(CONFIG)"; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff-pawcap.log || status=1; \
	wait $$array || status=1; \
	echo "== signoff run $(ARRAY_CONFIG)"; cat build/signoff-pa_array.log; \
	exit $$status

pending:
	@echo "== signoff/pending"; grep -v '^\s*\(#\|$$\)' signoff/pending

test: all check-generated tcltest signoff pending

# design runs
sim: rtl pex
	@tclsh scripts/controls.tcl check $(CODE) > /dev/null
	signoff sim $(CONFIG) sim --corner $(CORNER) --at vdd=$(VDD) --at vdd2=$(VDD2) --at temp=$(T) \
	    $$(tclsh scripts/controls.tcl check $(CODE) | sed 's/\([a-z]*\)=\([0-9]*\)/--at \1=\2/g')

# settled supply power at s0a31b0 against the pa bench's window, 80 ns (35 to 40 CPU minutes)
settled: generated pex
	signoff sim $(CONFIG) settled --corner $(CORNER) --at temp=$(T) --samples 0

# where the supply power of one code goes, block by block
power: generated pex
	@tclsh scripts/controls.tcl check $(CODE) > /dev/null
	signoff sim $(CONFIG) power --corner $(CORNER) --at vdd=$(VDD) --at vdd2=$(VDD2) --at temp=$(T) \
	    $$(tclsh scripts/controls.tcl check $(CODE) | sed 's/\([a-z]*\)=\([0-9]*\)/--at \1=\2/g')

sweep-phase: rtl pex
	signoff sim $(CONFIG) phase --corner tt,slow,fast --samples 0

mc: rtl pex
	signoff sim $(CONFIG) phase --corner tt --samples 8 --seed $(SEED)

# NULL=1 runs the pair without ripple and with the second run's steps capped at 4 ps,
# which shows the floor of the measurement
ripple: generated pex
	signoff sim $(CONFIG) ripple --corner $(CORNER) $(if $(NULL),--at ripple=0 --at maxstep_minus=4p)

clean:
	rm -rf build
