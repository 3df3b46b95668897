# ==============================================================================
# Makefile  Set-up, build, own checks and sign-off of Ribstrand
# ==============================================================================

PYTHON_SYSTEM ?= python3
VENV          := .venv
PY            := $(VENV)/bin/python
SETUP         := $(VENV)/.setup
CONFIG        := signoff/ribstrand.toml
BUILD         := build

# ------------------------------------------------------------------------------
# Pinned packages
# ------------------------------------------------------------------------------

# ihp-hdl21 7.0.0 pins hdl21 7.0.0 and pydantic 2.6.4, so they live in this venv only.
PACKAGES := ihp-hdl21==7.0.0 hdl21==7.0.0 klayout==0.30.14 numpy==2.4.6 pytest==9.2.0 psutil==7.2.2 \
            matplotlib==3.11.2 pytest-xdist==3.8.0

.PHONY: all venv netlists layouts lef cells views plot-runs plots checks check-placement check-rings check-lu-b check-wide-space unit signoff test clean clean-venv

all: netlists layouts

venv: $(SETUP)

# A venv whose packages change is made anew with make clean-venv.
$(SETUP):
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# ------------------------------------------------------------------------------
# Views from source
# ------------------------------------------------------------------------------

netlists: $(SETUP)
	$(PY) -m ribstrand.build netlist --out $(BUILD)/cells
	$(PY) -m ribstrand.replicas --out $(BUILD)/benches
	$(PY) -m ribstrand.views.symbol --netlist $(BUILD)/cells/cgm_bias.spice --out $(BUILD)/cells

layouts: $(SETUP)
	$(PY) -m ribstrand.build layout --out $(BUILD)/gds

# The LEF abstract of the built cgm_bias. The committed lef/cgm_bias.lef is a copy of it,
# which [[rebuilt]] holds equal to the one built here.
lef: layouts
	mkdir -p $(BUILD)/lef
	$(PY) -m ribstrand.views.lef $(BUILD)/gds/cgm_bias.gds $(BUILD)/lef/cgm_bias.lef

# Rewrites the committed netlists, the op bench's replicas and the xschem symbol of cgm_bias,
# which [[rebuilt]] holds to the built ones. The faults' builds run it too, so that a patched
# design gets its own replicas.
cells: $(SETUP)
	$(PY) -m ribstrand.build netlist --out cells
	$(PY) -m ribstrand.replicas --out benches
	$(PY) -m ribstrand.views.symbol --netlist cells/cgm_bias.spice --out cells

# Picture and area by region of the built cgm_bias. The committed doc/cgm_bias.png is
# generated here, copied from build/views by hand after a change of the layout.
views: layouts
	mkdir -p $(BUILD)/views
	$(PY) -m ribstrand.views.picture $(BUILD)/gds/cgm_bias.gds $(BUILD)/views/cgm_bias.png
	$(PY) -m ribstrand.views.area $(BUILD)/gds/cgm_bias.gds > $(BUILD)/views/cgm_bias_area.part
	mv $(BUILD)/views/cgm_bias_area.part $(BUILD)/views/cgm_bias_area.txt

PLOTS ?= doc/plots

# The datasheet's runs on the extracted cgm_bias, outside CI. The Monte Carlo run of 300
# samples takes the longest. The wake run is the slowest point of pd_wake and pd_resettle,
# which miss there, so its exit of 1 is taken only when it measured pd_resettle.
plot-runs: netlists layouts
	signoff sim $(CONFIG) op supply compliance startup --corner tt -j 2 --out $(BUILD)/ds_tt
	signoff sim $(CONFIG) op -j 2 --out $(BUILD)/ds_op
	signoff sim $(CONFIG) startup --corner ff_wcs --at ramp_us=1 --at temp=125 -j 1 --out $(BUILD)/ds_start
	signoff sim $(CONFIG) wake --corner ss_wcs --at pd_us=1000 --at temp=125 -j 1 --out $(BUILD)/ds_wake \
	    || grep -Eq '^pd_resettle,[^,]*,[0-9.]+,' $(BUILD)/ds_wake/spec/values.csv
	signoff sim $(CONFIG) mc --samples 300 -j 2 --out $(BUILD)/ds_mc

# The plots of doc/datasheet.rst, written from the runs of plot-runs into doc/plots.
plots: layouts
	$(PY) -m ribstrand.views.plots --tt $(BUILD)/ds_tt --op $(BUILD)/ds_op --startup $(BUILD)/ds_start \
	    --mc $(BUILD)/ds_mc --wake $(BUILD)/ds_wake --gds $(BUILD)/gds/cgm_bias.gds --out $(PLOTS)

# ------------------------------------------------------------------------------
# Own checks and tests
# ------------------------------------------------------------------------------

CELLS := ccpair pring cascode rarray nring ccpair_two_rows cascode_narrow cascode_apart bank switch cgm_bias
GDS   := $(patsubst %,$(BUILD)/gds/%.gds,$(CELLS))

PLACEMENT := $(PY) -m ribstrand.checks.placement
CGM_BIAS  := $(BUILD)/gds/cgm_bias.gds

# Each pair and bank of cgm_bias is judged in its own instance. A and B of each pair share one gate
# net, so the nets of their drains tell them apart. Every call states its ratio as drawn, the units
# of A and B of a pair, or the fingers of a bank's reference and of each output in turn.
check-placement: layouts
	$(PLACEMENT) --ratio 1:4 $(BUILD)/gds/ccpair.gds
	$(PLACEMENT) --ratio 2:2 $(BUILD)/gds/ccpair_two_rows.gds
	$(PLACEMENT) --ratio 2:2 --kind pmos --bulk VDD $(BUILD)/gds/nring.gds
	$(PLACEMENT) --bank --reference DR --outputs D1,D2 --ratio 2:4:4 --kind pmos --bulk S $(BUILD)/gds/bank.gds
	$(PLACEMENT) --cell part_core            --gates VBN  VBN  --drains ND1 ND2 --ratio 1:4 --kind nmos --bulk VSS $(CGM_BIAS)
	$(PLACEMENT) --cell part_core_cascodes   --gates VBNC VBNC --drains VBN VBP --ratio 2:2 --kind nmos --bulk VSS $(CGM_BIAS)
	$(PLACEMENT) --cell part_mirror          --gates VBP  VBP  --drains PD3 PD4 --ratio 4:4 --kind pmos --bulk VDD $(CGM_BIAS)
	$(PLACEMENT) --cell part_mirror_cascodes --gates VBPC VBPC --drains VBP VBN --ratio 2:2 --kind pmos --bulk VDD $(CGM_BIAS)
	$(PLACEMENT) --bank --cell part_sinks   --reference VBNO --outputs ISNK1,ISNK2,ISNK3,ISNK4 --ratio 2:8:8:8:8 --gates VBNO VBNC --kind nmos --bulk SKS $(CGM_BIAS)
	$(PLACEMENT) --bank --cell part_sources --reference SQR --outputs SQ1,SQ2,SQ3,SQ4 --ratio 4:8:8:8:8 --gates VBPO VBPC --kind pmos --bulk VDD $(CGM_BIAS)

check-rings: layouts
	$(PY) -m ribstrand.checks.ring $(GDS)

check-lu-b: layouts
	$(PY) -m ribstrand.checks.lu_b $(GDS)

check-wide-space: layouts
	$(PY) -m ribstrand.checks.wide_space $(GDS)

checks: check-placement check-rings check-lu-b check-wide-space

# Six test workers whatever the machine's cores, each taking whole files, so that the runs a
# module shares are made once. Three fixtures that run two ngspice at a time take the last two
# cores. numpy's OpenBLAS would start a thread a core in every worker, so it gets one.
UNIT_WORKERS := 6

unit: $(SETUP)
	OPENBLAS_NUM_THREADS=1 $(PY) -m pytest -q -n $(UNIT_WORKERS) --dist loadfile tests

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# signoff exits 0 on PASS and OPEN; the last line is judged again so that no other verdict slips by.
signoff: netlists layouts lef
	signoff run $(CONFIG) | tee $(BUILD)/signoff.txt
	tail -n 1 $(BUILD)/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit checks signoff

clean:
	rm -rf $(BUILD)

clean-venv:
	rm -rf $(VENV)
