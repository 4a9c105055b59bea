CONFIG  := signoff/coot.toml
CORNER  ?= tt
JOBS    ?= $(shell echo $$(( $$(nproc) * 2 )))
PYTHON  ?= python3

# the virtual environment that make setup builds, first on the PATH once it is there
VENV    := $(CURDIR)/build/venv/bin
export PATH := $(if $(wildcard $(VENV)/python3),$(VENV):)$(PATH)

SIGNOFF := signoff

BLOCK_BENCHES := vco dtc pfdcp mmd

.PHONY: all setup test rtl blocks $(BLOCK_BENCHES) loop hold logic model power cycles dtc-seeds signoff pending \
        budget datasheet wire2x crossings plots clean loop-gain-off loop-trim-off

all: test loop

setup:
	bash tools/setup.sh

# tools the targets need
need = @command -v $(1) >/dev/null 2>&1 || { echo "error: $(1) not found; run 'make setup'" >&2; exit 1; }

test: rtl
	$(PYTHON) -m pytest -q tests

rtl: build/rtl/coot_accum.vvp build/rtl/coot_logic.vvp

build/rtl/coot_accum.vvp: rtl/coot_accum.sv
	$(call need,iverilog)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/rtl/coot_logic.vvp: $(wildcard rtl/coot_*.sv)
	$(call need,iverilog)
	@mkdir -p $(@D)
	iverilog -g2012 -s coot_logic -o $@ $^

blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES) loop hold:
	$(call need,$(SIGNOFF))
	$(call need,ngspice)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# twenty mismatch seeds of the DTC bench, outside CI
dtc-seeds:
	$(call need,$(SIGNOFF))
	$(call need,ngspice)
	DTC_SEEDS=$$(seq -s, 1 20) $(SIGNOFF) sim $(CONFIG) dtc --corner $(CORNER) --out build/signoff/dtc-seeds-$(CORNER)

# the ten-cycle transistor run, outside CI: it names its own configuration
cycles:
	$(call need,$(SIGNOFF))
	$(call need,ngspice)
	$(SIGNOFF) sim bench/$@.toml $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

signoff:
	$(call need,$(SIGNOFF))
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

# every row again with doubled wire loads, one corner
wire2x:
	$(call need,$(SIGNOFF))
	$(SIGNOFF) sim $(CONFIG) vco dtc pfdcp mmd loop hold --corner $(CORNER) --at cwire=3e-16 --out build/signoff/wire2x

# shortest benches at the crossings of the ranges, one --at a setting (commas make a sweep)
crossings:
	$(call need,$(SIGNOFF))
	$(SIGNOFF) sim $(CONFIG) vco dtc pfdcp mmd --corner ss --at temp=-40 --out build/signoff/crossing-slow-cold
	$(SIGNOFF) sim $(CONFIG) vco dtc pfdcp mmd --corner ff --at temp=125 --at vdd=0.665 --out build/signoff/crossing-fast-hot-low
	$(SIGNOFF) sim $(CONFIG) vco dtc pfdcp mmd --corner ff --at rscale=1.2 --at cscale=1.2 --out build/signoff/crossing-fast-rc-high
	$(SIGNOFF) sim $(CONFIG) vco dtc pfdcp mmd --corner ss --at rscale=0.8 --at cscale=0.8 --out build/signoff/crossing-slow-rc-low

logic:
	$(call need,$(SIGNOFF))
	$(call need,iverilog)
	$(SIGNOFF) sim $(CONFIG) logic --corner $(CORNER)

model power:
	$(call need,$(SIGNOFF))
	$(call need,ngspice)
	$(call need,iverilog)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# A bench at tt on a copy of the tree with a planted fault patch: make-fault,TARGET,PATCH,BENCH.
# Each costs a whole settling run, so none is a fault entry.
define make-fault
$(1):
	$$(call need,$$(SIGNOFF))
	$$(call need,ngspice)
	rm -rf build/$(1)
	mkdir -p build/$(1)
	cp -r bench model rtl signoff spice build/$(1)/
	patch -s -d build/$(1) -p1 < tests/faults/$(2)
	cd build/$(1) && $$(SIGNOFF) sim $$(CONFIG) $(3) --corner tt --out $$(CURDIR)/build/signoff/$(1)
endef

# the DTC gain three codes off its trim, which the range-error row must fail
$(eval $(call make-fault,loop-gain-off,loop_gain_off.patch,loop))
# the pump trim 11 codes above the middle one (about 3.6 ps of balance), which the offset row must fail
$(eval $(call make-fault,loop-trim-off,loop_trim_off.patch,hold))

# noise budget from the last make model at the corner
budget:
	$(PYTHON) -m model.budget build/signoff/model-$(CORNER)/spec/model/$(CORNER) --plot doc/phase_noise.png

datasheet:
	@echo "error: the $@ target has no sources yet; it stands in signoff/pending" >&2; exit 1

clean:
	rm -rf build
