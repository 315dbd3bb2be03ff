SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/trim_cosim.sv rtl/trim_search.sv

.PHONY: all test pytest signoff trim clean

all: build/rtl/trim_cosim.vvp

build/rtl/trim_cosim.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# TESTS
test: pytest signoff

pytest: all
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# WHOLE-CIRCUIT TRIM AT TYPICAL
trim: all
	$(SIGNOFF) sim signoff/snorra.toml trim --corner tt --samples 0 --out build/signoff/trim

clean:
	rm -rf build spec
