SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
RTL := rtl/trim_cosim.sv rtl/trim_search.sv

PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := trim_dac out_mirrors bias_core startup trim_cmp
GDS := $(LAYOUTS:%=build/gds/%.gds)
PNGS := $(LAYOUTS:%=doc/%.png) doc/snorra.png

.PHONY: all deps layout pngs plots test pytest signoff trim trim-pd ramps crossings dips clean

all: build/rtl/trim_cosim.vvp layout

build/rtl/trim_cosim.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# PYTHON PACKAGES
# The measurement code and the tests import these, so every entry point that
# runs Python installs them first.
deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy scipy matplotlib pytest

# LAYOUT
# Each script draws its block in build/gds and writes the GDS there, so no
# .mag file lands in the source tree.
layout: $(GDS) build/gds/snorra.lef build/lvs/snorra.spice

build/gds/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 $(dir $@)$*.log; echo "no GDS written for $*"; exit 1; }

# The macro reads the blocks' GDS from its own folder, and Magic writes its
# LEF beside its GDS.
build/gds/snorra.gds: $(GDS)
build/gds/snorra.lef: build/gds/snorra.gds
	@test -s $@ || { echo "no LEF written for snorra"; exit 1; }

# The top's wire loads stand for the straps that the macro's layout draws,
# so the macro's LVS reads the top without them.
build/lvs/snorra.spice: spice/snorra.spice
	mkdir -p $(dir $@)
	grep -v '^cw_' $< > $@

# Committed pictures of the drawn blocks, made from the built GDS
pngs: $(PNGS)

doc/%.png: build/gds/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# DATASHEET PLOTS
# No row reads the plots bench, so signoff run leaves it out of CI. Each
# corner is one signoff sim run of 6 to 14 minutes, two at a time. The fit
# plots come from the model bench at tt.
PLOT_CORNERS := tt ss_cold ff_hot

plots: all deps
	$(MAKE) --no-print-directory -j2 --output-sync=target $(PLOT_CORNERS:%=plots-%) plots-model
	python3 -m snorra.plots build/plots doc
	python3 -m snorra.fit_plots build/plots/model/spec/model/tt doc

plots-model: all deps
	$(SIGNOFF) sim signoff/snorra.toml model --corner tt --samples 0 --out build/plots/model

plots-%: all deps
	$(SIGNOFF) sim signoff/snorra.toml plots --corner $* --samples 0 --out build/plots/$*

# TESTS
# pytest and the sign-off runs go side by side, each printing its output
# whole when it ends, because the trim runs alone fill most of the 30 minutes
# that CI aims at.
test:
	$(MAKE) --no-print-directory -j4 --output-sync=target pytest signoff

pytest: all deps
	python3 -m pytest -q tests

signoff: $(SIGNOFF_RUNS)

signoff-%: all deps
	@echo "== signoff run signoff/$*.toml"
	$(SIGNOFF) run signoff/$*.toml

# WHOLE-CIRCUIT TRIM AT TYPICAL
trim: all deps
	$(SIGNOFF) sim signoff/snorra.toml trim --corner tt --samples 0 --out build/signoff/trim

# WHOLE-CIRCUIT TRIM WITH A PD PULSE
# Outside CI. pd is high from the start of trial 2 to the end of trial 4,
# so the search must end with fail high. The searched code is then wrong on
# purpose, so signoff sim reports main_tt and search as missed and exits
# non-zero. Read code and fail from its first line.
PD_RISE_US ?= 655
PD_FALL_US ?= 945

trim-pd: all deps
	$(SIGNOFF) sim signoff/snorra.toml trim --corner tt --samples 0 \
		--at pd_rise_us=$(PD_RISE_US) --at pd_fall_us=$(PD_FALL_US) --out build/signoff/trim_pd

# RECORDED SWEEPS OUTSIDE CI
ramps: all deps
	python3 -m snorra.ramps

crossings: all deps
	python3 -m snorra.crossings

# One dip per run, two runs at a time. The map is drawn from the table even
# when a cell failed, and the target fails after it.
dips: all deps
	python3 -m snorra.dips || failed=1; \
	python3 -m snorra.dip_plot build/dips/dips.csv doc/plot_dips.png && test -z "$$failed"

clean:
	rm -rf build spec
