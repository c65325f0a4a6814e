# ==========================================================================
# Makefile  Control logic netlist and first integrator layout
# ==========================================================================

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KITSPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON  ?= python3
YOSYS   ?= yosys

.PHONY: all logic layout test loop blocks crossings comp-mismatch dc-runs clean model-run \
        model-sweeps speed-sample

all: logic layout

logic: build/eld_ctrl.sp

# ---- control logic -------------------------------------------------------
build/eld_ctrl.json: rtl/eld_ctrl.sv
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/eld_ctrl.yosys.log -p "\
	  read_liberty -lib $(LIBERTY); \
	  read_slang $<; \
	  synth -top eld_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  opt_clean -purge; \
	  check -assert; \
	  stat -liberty $(LIBERTY); \
	  write_json $@"

build/eld_ctrl.sp: build/eld_ctrl.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py $< $(KITSPICE) $@

# ---- first integrator layout ---------------------------------------------
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/int1.gds build/int1_pex.spice

build/int1.gds: scripts/int1_layout.py spice/int1.sp
	mkdir -p build
	$(KLAYOUT_ENV) INT1_GDS=$@ $(KLAYOUT) -zz -r scripts/int1_layout.py

# Magic extracts every finger as a device of its own, which made the loop
# runs 1.75 times slower. The fingers are joined back into one device each.
build/int1_pex.spice: build/int1.gds scripts/merge_fingers.py scripts/pair_caps.py signoff/int1.toml
	signoff extract signoff/int1.toml int1 -D pex=
	$(PYTHON) scripts/merge_fingers.py build/extracted/int1.spice $@
	$(PYTHON) scripts/pair_caps.py $@

# The picture is committed, so it is made on request only.
doc/int1_layout.png: build/int1.gds scripts/layout_png.py
	$(KLAYOUT_ENV) LAYOUT_GDS=$< LAYOUT_PNG=$@ LAYOUT_WIDTH=400 \
	  $(KLAYOUT) -zz -r scripts/layout_png.py

# ---- checks --------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

loop: logic layout
	signoff sim signoff/meitrak.toml sine --corner typ --samples 0

# Design benches that no row names, so the sign-off run leaves them out:
# compensation block, delay line, control logic and the loop pilot.
BLOCKS := comp_block dline ctrl pilot

# One corner a run: with several corners at once, signoff looks for a
# schematic of eld_ctrl for the ctrl deck instead of its netlist.
blocks: logic layout
	for corner in typ slow fast; do \
	  signoff sim signoff/meitrak.toml $(BLOCKS) --corner $$corner --samples 0 \
	    --out build/blocks/$$corner || exit 1; \
	done

# Each block's short bench at the corners that the ranges allow beyond
# typ, slow and fast, outside the sign-off; writes doc/crossings.rst.
crossings: logic layout
	$(PYTHON) scripts/crossings.py --jobs 2

# CPU seconds of the pilot deck cut at four clocks, a sample of the
# machine's speed to set beside the CPU time of a sign-off run.
SAMPLE ?= sample
speed-sample: logic layout
	MEITRAK_PILOT_CLOCKS=4 signoff sim signoff/meitrak.toml pilot --corner typ --samples 0 \
	  --out build/speed/$(SAMPLE) > build/speed-$(SAMPLE).log 2>&1 || { cat build/speed-$(SAMPLE).log; exit 1; }
	@grep -o "cpu_s=[0-9.e+-]*" build/speed-$(SAMPLE).log | sed "s/^/speed sample $(SAMPLE) at $$(date -u +%H:%M): /"

# Compensation block with 30 mismatch samples at typ and once at every
# crossing corner; writes doc/comp_mismatch.rst.
comp-mismatch:
	$(PYTHON) scripts/comp_mismatch.py --jobs 2

# The stability bench at fast with the DC input at -0.25 and +0.3 FS, outside
# the sign-off, both at once; about 50 CPU minutes each.
dc-runs: logic layout
	STABILITY_INPUT_FS=-0.25 signoff sim signoff/meitrak.toml stability --corner fast \
	  --samples 0 --out build/runs/stab_fast_minus025 & minus=$$!; \
	STABILITY_INPUT_FS=0.3 signoff sim signoff/meitrak.toml stability --corner fast \
	  --samples 0 --out build/runs/stab_fast_plus030 & plus=$$!; \
	wait $$minus; first=$$?; wait $$plus && exit $$first

clean:
	rm -f build/eld_ctrl.json build/eld_ctrl.sp build/eld_ctrl.yosys.log build/int1.gds build/int1_pex.spice

# ---- loop model ----------------------------------------------------------
# make model-run INPUT=dc:0.25 PARAMS=build/runs/model_typ/spec/model/typ/model.params
# DSEL_TAU is the loop delay in Ts; without it the file's tau_d is used.
INPUT   ?= sine:-6
PARAMS  ?= model/nominal.params
COMP    ?= 1
CLOCKS  ?= 65536

model-run:
	$(PYTHON) -m meitrak.model --input $(INPUT) --params $(PARAMS) --comp $(COMP) \
	  --clocks $(CLOCKS) $(if $(DSEL_TAU),--tau $(DSEL_TAU))

# Runs the model bench at each corner for its parameters, unless FROM names
# a folder that holds them (CORNER.params or model_CORNER runs).
model-sweeps:
	PYTHONPATH=. $(PYTHON) scripts/model_sweeps.py $(if $(FROM),--from $(FROM)) $(if $(JOBS),--jobs $(JOBS)) \
	  $(if $(RUN),--run "$(RUN)"); \
	  status=$$?; \
	  $(PYTHON) scripts/plots.py --sweeps doc/model_sweeps.json --out doc && exit $$status
