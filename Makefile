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

# shortest benches at the crossings of the ranges
crossings:
	$(call need,$(SIGNOFF))
	$(SIGNOFF) sim $(CONFIG) vco dtc pfdcp mmd --corner ss --at temp=-40 --out build/signoff/crossing-slow-cold
	$(SIGNOFF) sim $(CONFIG) vco dtc pfdcp mmd --corner ff --at temp=125,vdd=0.665 --out build/signoff/crossing-fast-hot-low
	$(SIGNOFF) sim $(CONFIG) vco dtc pfdcp mmd --corner tt --at rscale=1.2,cscale=0.8 --out build/signoff/crossing-rc-crossed

logic:
	$(call need,$(SIGNOFF))
	$(call need,iverilog)
	$(SIGNOFF) sim $(CONFIG) logic --corner $(CORNER)

model power:
	$(call need,$(SIGNOFF))
	$(call need,ngspice)
	$(call need,iverilog)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# The settling run at tt with the DTC gain three codes off its trim, on a patched copy of the tree,
# which the range-error row must fail. It costs a whole settling run, so it is no fault entry.
GAIN_OFF := build/loop-gain-off
loop-gain-off:
	$(call need,$(SIGNOFF))
	$(call need,ngspice)
	rm -rf $(GAIN_OFF)
	mkdir -p $(GAIN_OFF)
	cp -r bench model rtl signoff spice $(GAIN_OFF)/
	patch -s -d $(GAIN_OFF) -p1 < tests/faults/loop_gain_off.patch
	cd $(GAIN_OFF) && $(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(CURDIR)/build/signoff/$(notdir $(GAIN_OFF))

# The run in lock at tt with the pump trim 11 codes above the middle one (about 3.6 ps of balance), on
# a patched copy of the tree, which the static-offset row must fail.
TRIM_OFF := build/loop-trim-off
loop-trim-off:
	$(call need,$(SIGNOFF))
	$(call need,ngspice)
	rm -rf $(TRIM_OFF)
	mkdir -p $(TRIM_OFF)
	cp -r bench model rtl signoff spice $(TRIM_OFF)/
	patch -s -d $(TRIM_OFF) -p1 < tests/faults/loop_trim_off.patch
	cd $(TRIM_OFF) && $(SIGNOFF) sim $(CONFIG) hold --corner tt --out $(CURDIR)/build/signoff/$(notdir $(TRIM_OFF))

# noise budget from the last make model at the corner
budget:
	$(PYTHON) -m model.budget build/signoff/model-$(CORNER)/spec/model/$(CORNER) --plot doc/phase_noise.png

datasheet:
	@echo "error: the $@ target has no sources yet; it stands in signoff/pending" >&2; exit 1

clean:
	rm -rf build
