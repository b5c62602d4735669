# lucidcolumn
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/lc_sequencer.sv rtl/lc_calibration.sv rtl/lc_control.sv rtl/lc_control_cosim.sv

.PHONY: all setup rtl layout gmid cases frame plot test script-tests signoff crossings results datasheet clean flow

all: rtl layout

# install what the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# compile the control logic for d_cosim
rtl: build/rtl/lc_control.vvp

build/rtl/lc_control.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s lc_control_cosim -o $@ $(RTL)

# drawn OTA and leaves of the signal path, and their pictures
layout: build/layout/lc_ota.gds build/layout/lc_feedback.gds build/layout/lc_sample_switches.gds

build/layout/lc_ota.gds: layout/lc_ota.py layout/drawing.py
	$(PYTHON) layout/lc_ota.py

build/layout/lc_feedback.gds: layout/lc_feedback.py layout/drawing.py circuits/lc_feedback.spice
	$(PYTHON) layout/lc_feedback.py

build/layout/lc_sample_switches.gds: layout/lc_sample_switches.py layout/drawing.py circuits/lc_sample_switches.spice
	$(PYTHON) layout/lc_sample_switches.py

# gm/ID tables of the kit's devices
gmid:
	$(PYTHON) scripts/gmid.py --process tt

# known-answer logs of the script tests
cases:
	$(PYTHON) tests/cases/make_cases.py

# whole channel at tt: calibrate, read the pixel pattern, plot it
frame: rtl
	signoff sim signoff/lucidcolumn.toml frame --corner tt
	$(PYTHON) scripts/plot_frame.py build/signoff/lucidcolumn.sim.frame/spec/frame/tt doc/frame_tt.png

# control logic through the OpenROAD flow, timed at slow and fast
flow:
	signoff sim signoff/lucidcolumn.toml flow --corner tt

script-tests:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# block benches at the crossings of the ranges, outside CI; failures are recorded too
crossings: rtl layout
	signoff run benches/crossings.toml; status=$$?; \
	$(PYTHON) scripts/datasheet.py build/signoff/crossings/spec/values.csv --limits benches/crossings.toml \
	    --netlist "OTA extracted, every other block schematic" --run "make crossings at commit $$(git rev-parse --short HEAD)" \
	    --out doc/crossings_table.rst; \
	echo "crossings: signoff exited $$status"

# results table of the README from the last signoff run in build/
results:
	$(PYTHON) scripts/results_table.py --run signoff/lucidcolumn.toml,build/signoff/lucidcolumn \
	    --run "signoff/lucidcolumn_ota.toml,build/signoff/lucidcolumn_ota,drawn OTA,on the OTA's own configuration" \
	    --run "signoff/lc_feedback.toml,build/signoff/lc_feedback,drawn feedback network,on lc_feedback's own configuration" \
	    --run "signoff/lc_sample_switches.toml,build/signoff/lc_sample_switches,drawn switches,on lc_sample_switches' own configuration"

# datasheet tables and plots from the last signoff and crossings runs in build/, named by RUN and CROSSINGS_RUN
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the run that made build/signoff, as RUN=\"...\""; exit 1; }
	@test -n "$(CROSSINGS_RUN)" || { echo "datasheet: name the run that made build/signoff/crossings, as CROSSINGS_RUN=\"...\""; exit 1; }
	$(PYTHON) scripts/datasheet.py build/signoff/lucidcolumn/spec/values.csv \
	    --limits signoff/lucidcolumn.limits.toml --limits signoff/lucidcolumn.toml \
	    --netlist "both OTAs, lc_feedback and lc_sample_switches extracted, other blocks schematic" --run "$(RUN)" --out doc/datasheet_table.rst \
	    --source "model_agreement=model against the channel with its drawn cells extracted" \
	    --source "inl=model" --source "logic_bench=RTL around the model in Icarus" \
	    --source "logic_reset=RTL in Icarus" --source "flow_routing=routed logic on sky130hd" \
	    --source "flow_setup=routed logic on sky130hd, extracted, worse of its slow and fast corners" \
	    --source "flow_hold=routed logic on sky130hd, extracted, worse of its slow and fast corners"
	$(PYTHON) scripts/datasheet.py build/signoff/lucidcolumn_ota/spec/values.csv \
	    --limits signoff/lucidcolumn_ota.limits.toml \
	    --netlist "extracted layout" --run "$(RUN)" --out doc/datasheet_ota_table.rst
	$(PYTHON) scripts/datasheet.py build/signoff/lc_feedback/spec/values.csv \
	    --limits signoff/lc_feedback.limits.toml \
	    --netlist "extracted layout" --run "$(RUN)" --out doc/datasheet_feedback_table.rst
	$(PYTHON) scripts/datasheet.py build/signoff/lc_sample_switches/spec/values.csv \
	    --limits signoff/lc_sample_switches.limits.toml \
	    --netlist "extracted layout" --run "$(RUN)" --out doc/datasheet_switches_table.rst
	$(PYTHON) scripts/datasheet_plots.py --signoff build/signoff/lucidcolumn --run "$(RUN)" \
	    --limits signoff/lucidcolumn.limits.toml --limits signoff/lucidcolumn.toml \
	    --crossings build/signoff/crossings --crossings-config benches/crossings.toml \
	    --crossings-run "$(CROSSINGS_RUN)" --linearity doc/records/linearity.csv \
	    --calibration doc/records/calibration_statistics.csv --out doc

# channel model against the transistors at tt
.PHONY: model model-calibration linearity calibration-statistics
model: rtl layout
	signoff sim signoff/lucidcolumn.toml model --corner tt -j 1

# channel model's calibration against the transistors at tt, and its statistics with noise
model-calibration: rtl layout
	signoff sim signoff/lucidcolumn.toml model_calibration --corner tt -j 1

# model's transfer curve and INL at each corner, recorded in doc/records, failures too
linearity: rtl layout
	$(PYTHON) scripts/model_linearity.py

# residual dark offset of the model's calibration and recalibrations over 1000 draws a corner with
# mismatch and noise, recorded in doc/records
calibration-statistics: rtl layout
	$(PYTHON) scripts/model_statistics.py --samples 10 --draws 1000 --seed 1

# the test command of the README
test: rtl script-tests signoff

clean:
	rm -rf build

# control logic's bench around the channel model, and its reset test
.PHONY: logic
logic:
	signoff sim signoff/lucidcolumn.toml logic --corner tt
