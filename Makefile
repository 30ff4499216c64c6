PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pyrwake.toml
CORNER ?= tt
TEMP ?=
SEEDS ?= 40

TT := tt_1p20V_27C
SS := ss_1p08V_m40C
FF := ff_1p32V_105C
CORNERS := $(TT) $(SS) $(FF)
corner_name = $(if $(filter tt,$(1)),$(TT),$(if $(filter ss,$(1)),$(SS),$(if $(filter ff,$(1)),$(FF),$(1))))
at_temp = $(if $(TEMP),--at temp=$(TEMP))

RTL := rtl/pyrwake_ctrl.sv
VVP := build/rtl/pyrwake.vvp build/rtl/trim_cosim.vvp

.PHONY: all rtl cdac tt corners wake mc test pytest signoff logic layout rules drc lvs pex model sndr sta datasheet clean scan

all: rtl

# controller images for ngspice's d_cosim
rtl: $(VVP)

build/rtl/pyrwake.vvp: $(RTL) rtl/pyrwake_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/trim_cosim.vvp: $(RTL) benches/trim_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

cdac:
	$(PYTHON) spice/gen_cdac.py

# whole converter at typical: the DC level set and the sine
tt: rtl
	$(SIGNOFF) sim $(CONFIG) dc --corner $(TT)
	$(SIGNOFF) sim $(CONFIG) tt --corner $(TT)

corners: rtl
	$(SIGNOFF) sim $(CONFIG) dc
	$(SIGNOFF) sim $(CONFIG) wake
	$(SIGNOFF) sim $(CONFIG) startup
	$(SIGNOFF) sim $(CONFIG) cmloop

wake: rtl
	$(SIGNOFF) sim $(CONFIG) wake --corner $(call corner_name,$(CORNER)) $(at_temp)

mc: rtl
	$(SIGNOFF) sim $(CONFIG) trim --samples $(SEEDS)
	$(SIGNOFF) sim $(CONFIG) cmloop --corner $(TT) --samples $(SEEDS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	$(SIGNOFF) run signoff/comparator.toml
	$(SIGNOFF) run $(CONFIG)

test: rtl pytest rules signoff

logic: $(RTL) tb/ctrl_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/ctrl_tb.vvp $^
	vvp -n build/logic/ctrl_tb.vvp

# comparator core, drawn into build/layout
layout:
	$(PYTHON) layout/comparator.py

# LU.b and the wide-metal spacings, measured by the project's own script
rules: layout
	$(PYTHON) layout/rules.py build/layout/preamp.gds build/layout/latch.gds

drc: layout
	$(SIGNOFF) run signoff/comparator.toml --only drc

lvs: layout
	$(SIGNOFF) run signoff/comparator.toml --only lvs

pex: layout
	$(SIGNOFF) extract signoff/comparator.toml preamp latch

model sndr:
	@echo "make $@: the real-number model is not built yet (no model/ sources)"; exit 1

sta:
	@echo "make sta: the controller has no OpenROAD flow script yet"; exit 1

datasheet:
	@echo "make datasheet: the datasheet and its generator are not written yet"; exit 1

clean:
	rm -rf build

# terminal voltages of every MOS over the wake bench at ff
scan: rtl
	$(SIGNOFF) sim $(CONFIG) wake --corner $(FF)
	$(PYTHON) -m pyrwake.devscan --run build/signoff/pyrwake.sim.wake/spec/wake/$(FF)
