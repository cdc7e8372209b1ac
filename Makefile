PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG = signoff/dac16.toml
SIZES = signoff/sizes.toml
TIA = signoff/tia.toml
CELLS = unit_pfet unit_nfet ucell ubias unit_pfet_min unit_nfet_min ucell_narrow ring_ntap ring_ptap route_pair mim1p res6k25 unit_pnp dac16 dac16_linear
TIACELLS = ota isink
CORNER ?= tt
N ?= 40

# The benches of the configuration, read from it. make sim leaves out
# headroom, whose operating points exist only on the schematic, and mc,
# which make mc runs with its samples. The rows of primitives hold at tt
# only, where the passives are drawn to their values.
BENCHES := $(shell awk '/^\[/ { inbench = ($$0 == "[[bench]]") } inbench && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(CONFIG))
SIMBENCHES = $(filter-out headroom mc $(if $(filter tt,$(CORNER)),,primitives),$(BENCHES))

.PHONY: dac16 tia ota-headroom sink-headroom layout extracted lef views sizes test unit-tests ring-check sim gradient-study snr-study mc mc-long picture help kit clean

help:
	@echo "make dac16           GDS, schematic netlists, extracted SPICE and LEF of every cell, under build/"
	@echo "make tia             GDS, schematic netlists, extracted SPICE and LEF of ota and isink, under build/"
	@echo "make test            unit tests, the ring check, then signoff run $(CONFIG), $(SIZES) and $(TIA)"
	@echo "make sizes           every cell of layout/sizes.list, under build/sizes/"
	@echo "make ring-check      the rings and the quarter placement of dac16 against tests/cases and cells/"
	@echo "make sim CORNER=ss   every bench of $(CONFIG) at one corner on the extracted netlists but headroom (schematic only),"
	@echo "                     mc (make mc) and, away from tt, primitives (its rows hold at tt): $(SIMBENCHES)"
	@echo "make gradient-study  the inl bench on dac16 and dac16_linear at every corner, and the tables of doc/study_gradient.rst"
	@echo "make snr-study       the snr bench at every corner, 200 drawn cell sets, and the tables and spectrum of doc/study_snr.rst"
	@echo "make mc N=40         the Monte Carlo bench with N fixed-seed samples at every corner and temperature, and its report in build/mc,"
	@echo "                     which judges unit_sigma and mc_inl only with the samples that $(MCLIMITS) asks for"
	@echo "make mc-long N=500   N samples at tt and three temperatures, outside CI, and the report doc/mc_long.rst with doc/mc_long.png"
	@echo "make views           copy freshly written netlists (dac16, ota, isink) and placement tables into cells/, and the LEF of dac16 into lef/"
	@echo "make picture         draw doc/dac16.png from the GDS"
	@echo "make ota-headroom    the headroom of ota on its schematic at every corner and temperature"
	@echo "make sink-headroom   the headroom and filter corner of isink on its schematic at every corner and temperature"
	@echo "CORES=3              limits the cores of make sim, make mc and make mc-long"

dac16: layout extracted lef

tia: $(TIACELLS:%=build/gds/%.gds) $(TIACELLS:%=build/lef/%.lef)
	signoff extract $(TIA) $(TIACELLS)

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f $(MAGICRC) || { echo "no magicrc for $(PDK) under PDK_ROOT"; exit 1; }

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/sizes.tcl layout/ringcell.tcl layout/buscell.tcl $(wildcard tcl/haarow/*.tcl tcl/haarow/*/*.tcl) | kit
	@mkdir -p build/log
	@rm -f $@
	$(MAGIC) $< > build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; exit 1; }
	@test -f $@ || { echo "$< wrote no $@"; tail -20 build/log/$*.log; exit 1; }

build/gds/dac16_linear.gds: layout/dac16.tcl

# Both arrays load the ucell that layout/ucell.tcl saved, its .mag files and
# build/mag/ucell.pins, so that only one Magic run writes them.
build/gds/dac16.gds build/gds/dac16_linear.gds: build/gds/ucell.gds

extracted: layout
	signoff extract $(CONFIG) $(CELLS)

lef: $(CELLS:%=build/lef/%.lef)

# layout/lef.tcl says which cells get a hidden abstract and why
build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@mkdir -p build/lef build/log
	CELL=$* $(MAGIC) layout/lef.tcl > build/log/$*.lef.log 2>&1 || { tail -20 build/log/$*.lef.log; exit 1; }
	@test -f $@ || { echo "no LEF written for $*"; exit 1; }

picture: build/gds/dac16.gds
	CELL=dac16 PDK=$(PDK) klayout -zz -r doc/picture.py

views: layout $(TIACELLS:%=build/gds/%.gds) build/lef/dac16.lef
	cp build/cells/*.spice build/cells/*.placement cells/
	cp build/lef/dac16.lef lef/

sizes: build/sizes/drawn

build/sizes/drawn: layout/sizes.list layout/sizelist.tcl layout/buscell.tcl $(SIZES) $(wildcard tcl/haarow/*.tcl tcl/haarow/*/*.tcl) | kit
	@rm -rf build/sizes
	@mkdir -p build/sizes build/log
	$(MAGIC) layout/sizelist.tcl > build/log/sizes.log 2>&1 || { tail -5 build/log/sizes.log; exit 1; }
	@touch $@

# every sign-off runs, so that one failing does not hide another
test: unit-tests ring-check sizes tia
	status=0; for config in $(CONFIG) $(SIZES) $(TIA); do signoff run $$config || status=1; done; exit $$status

unit-tests: build/gds/dac16.gds | kit
	$(MAGIC) tests/all.tcl

ring-check: build/gds/dac16.gds | kit
	$(MAGIC) tests/ring_check.tcl

sim: dac16
	@test -n "$(SIMBENCHES)" || { echo "no bench read from $(CONFIG)"; exit 1; }
	signoff sim $(CONFIG) $(SIMBENCHES) --corner $(CORNER)$(if $(CORES), -j $(CORES))

gradient-study: dac16
	signoff sim $(CONFIG) inl inl_linear --at temp=-40,27,85
	tclsh doc/gradient_tables.tcl "build/signoff/dac16.sim.inl+inl_linear" "make gradient-study" > build/study_gradient_tables.rst
	mv build/study_gradient_tables.rst doc/

snr-study: dac16 build/venv/bin/python
	signoff sim $(CONFIG) snr
	tclsh doc/snr_tables.tcl build/signoff/dac16.sim.snr "make snr-study of $$(date +%F)" > build/study_snr_tables.rst
	build/venv/bin/python doc/snr_spectrum.py build/signoff/dac16.sim.snr/spec/snr/tt build/study_snr.png \
		"make snr-study of $$(date +%F)"
	tclsh doc/snr_draws.tcl build/signoff/dac16.sim.snr doc/mc_long.rst "make snr-study of $$(date +%F)" > build/study_snr_draws.rst
	mv build/study_snr_tables.rst build/study_snr_draws.rst build/study_snr.png doc/

# signoff sim judges the rows of the mc bench on however many samples it
# ran, so its output goes to a log and the report alone judges, only when
# the run has the samples that the specification asks for. A miss there
# makes signoff sim exit non-zero, which the report finds again.
MCLIMITS = signoff/dac16.limits.toml
MCOUT = build/mc

mc: dac16
	@mkdir -p $(MCOUT)
	signoff sim $(CONFIG) mc --samples $(N) --corner tt,ss,ff --at temp=-40,27,85$(if $(CORES), -j $(CORES)) \
		> $(MCOUT)/sim_mc.log 2>&1 || echo "signoff sim mc exited non-zero, see $(MCOUT)/sim_mc.log"
	signoff sim $(CONFIG) headroom --schematic --at temp=-40,27,85$(if $(CORES), -j $(CORES)) \
		> $(MCOUT)/sim_headroom.log 2>&1 || { tail -5 $(MCOUT)/sim_headroom.log; exit 1; }
	tclsh doc/mc_report.tcl build/signoff/dac16.sim.mc build/signoff/dac16.sim.headroom \
		"make mc N=$(N) of $$(date +%F)" $(MCOUT) $(MCLIMITS)

# the histogram needs matplotlib, which a venv under build/ takes from the registry
build/venv/bin/python:
	python3 -m venv --system-site-packages build/venv
	build/venv/bin/pip install -q matplotlib

MCLONG = build/mc_long
TEMPS ?= -40,27,85

mc-long: dac16 build/venv/bin/python
	@mkdir -p $(MCLONG)
	signoff sim $(CONFIG) mc --samples $(N) --corner tt --at temp=$(TEMPS)$(if $(CORES), -j $(CORES)) \
		> $(MCLONG)/sim_mc.log 2>&1 || echo "signoff sim mc exited non-zero, see $(MCLONG)/sim_mc.log"
	signoff sim $(CONFIG) headroom --schematic --corner tt --at temp=$(TEMPS)$(if $(CORES), -j $(CORES)) \
		> $(MCLONG)/sim_headroom.log 2>&1 || { tail -5 $(MCLONG)/sim_headroom.log; exit 1; }
	tclsh doc/mc_report.tcl build/signoff/dac16.sim.mc build/signoff/dac16.sim.headroom \
		"make mc-long N=$(N) of $$(date +%F), tt at $(TEMPS) C" $(MCLONG) $(MCLIMITS)
	build/venv/bin/python doc/mc_histogram.py $(MCLONG)/samples.txt $(MCLONG)/mc_long.png \
		"make mc-long N=$(N) of $$(date +%F)"
	cp $(MCLONG)/mc_long.rst $(MCLONG)/mc_long.png doc/

clean:
	rm -rf build

# operating points can be probed only on the schematic; signoff run leaves
# these benches out, as no row reads them
ota-headroom:
	signoff sim $(TIA) ota_headroom --schematic --corner tt,ss,ff --at temp=-40,27,85

sink-headroom:
	signoff sim $(TIA) sink_headroom --schematic --corner tt,ss,ff --at temp=-40,27,85
