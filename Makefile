CELLS := term bias ctle replica clkbuf slicer thdac gray tspc_dff tspc_div2 rotator

NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
PYTHON ?= python3

# xschem keeps its state in $HOME/.xschem (made by the netlist rule); with no HOME at all it goes under build/
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: netlist test lane model model-case channel review clean lint logic layout-png extract

# WHAT EACH COMMAND NEEDS: the machine's tools, checked by name before anything runs (tools-NAME stops at the
# first one missing), and the Python packages of requirements.txt, installed by pip, which leaves those already
# at their version alone. `make deps` does both for the README's two commands, `make lane` and `make test`.
TOOLS_test := xschem yosys iverilog vvp verilator ngspice
TOOLS_lane := xschem magic signoff ngspice iverilog vvp
TOOLS_flow := yosys openroad
TOOLS_signoff := ngspice xschem magic netgen klayout iverilog vvp verilator yosys openroad signoff
TOOL_CHECKS := tools-test tools-lane tools-flow tools-signoff
KIT_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PIP_INSTALL := $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore

.PHONY: deps python-packages $(TOOL_CHECKS)
deps: tools-test tools-lane python-packages

$(TOOL_CHECKS): tools-%:
	@for tool in $(TOOLS_$*); do \
		command -v $$tool > /dev/null || { echo "missing tool: $$tool (needed by make $*)"; exit 1; }; done
	@test -n "$(PDK_ROOT)" -a -f "$(KIT_RC)" || \
		{ echo "missing: the SKY130 kit at \$$PDK_ROOT (PDK_ROOT='$(PDK_ROOT)', no $(KIT_RC))"; exit 1; }
	$(if $(filter flow signoff,$*),@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || \
		{ echo "missing: the stock OpenROAD flow at \$$FLOW_HOME (FLOW_HOME='$(FLOW_HOME)')"; exit 1; })

python-packages:
	@command -v $(PYTHON) > /dev/null || { echo "missing tool: $(PYTHON) (Python 3 with pip)"; exit 1; }
	@mkdir -p build
	@$(PIP_INSTALL) -r requirements.txt > build/pip.log 2>&1 || \
		{ cat build/pip.log; echo "pip could not install requirements.txt into $(PYTHON)"; exit 1; }

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*\b' $@ || (echo "$@: no .subckt $*" && rm -f $@ && exit 1)

bench-%: netlist
	$(PYTHON) benches/run.py benches/$*.sp --corner $(CORNER)

clean:
	rm -rf build

test: tools-test python-packages netlist lint
	$(PYTHON) -m pytest -q tests

# The logic: elaboration by yosys's slang front end, which stops on any error; the reset test and the cases.
RTL := $(wildcard rtl/*.sv)

lint:
	yosys -q -p "read_slang $(RTL) --top whipcord_logic"

logic:
	$(PYTHON) tb/run.py logic

# The drawn CTLE's capacitance-only extraction, as signoff simulates it (build/extracted/ctle.spice)
extract: layout
	signoff extract signoff/ctle.toml ctle

lane: tools-lane python-packages netlist extract
	WHIPCORD_DRAWN=ctle $(PYTHON) benches/lane.py --corner $(CORNER) --plot doc/eye_$(CORNER).png

channel:
	$(PYTHON) benches/channel.py --plot doc/channel.png

# The main job: the lane's link model at the corner (CORNER ?= tt) from block runs on transistors with the extracted
# CTLE, the logic's calibration and training on it, its eye and codes (bench model, by hand; about 6 CPU-minutes)
model: tools-lane python-packages netlist extract
	@mkdir -p build/model
	WHIPCORD_DRAWN=ctle $(PYTHON) benches/lane.py --model-only --corner $(CORNER) --dir build/model/$(CORNER) \
		--plot build/model/eye_model_$(CORNER).png --trace build/model/training_$(CORNER).png

# The corner's link parameters for the logic bench's corner cases (a generated file, its command inside)
model-case: netlist
	$(PYTHON) benches/lane.py --model-only --corner $(CORNER) --export tests/cases/model_$(CORNER).json

# The design review's benches at one corner, judged by signoff: DAC step over temperature, demux start states,
# replica known answers under mismatch
review: netlist
	for bench in dac_temp demux replica_known; do signoff sim signoff/whipcord.toml $$bench --corner $(CORNER) || exit 1; done

# The drawn CTLE: Magic runs the layout script in batch; the GDS and Magic's scratch stay in build/layout/.
.PHONY: layout
layout:
	@rm -f build/layout/ctle.gds
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ctle.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/ctle.gds || (tail -20 build/layout/magic.log; echo "build/layout/ctle.gds: not written"; exit 1)

# The layout's picture in doc/ (a generated file), drawn from the built GDS by KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: layout
	$(KLAYOUT_PYTHON) layout/png.py build/layout/ctle.gds doc/layout_ctle.png

# The datasheet's results (doc/results.rst, generated) from one signoff run: RUN is that run's build/signoff or a
# copy of it, COMMIT the commit that it built
.PHONY: results bathtub
RUN ?= build/signoff
COMMIT ?= $(shell git rev-parse --short HEAD)
results:
	$(PYTHON) -m whipcord.datasheet --run $(RUN) --commit $(COMMIT)

# The bathtub at ss (doc/bathtub_ss.png, generated) on the link model of a model bench run: MODEL is its model.json,
# with train.json beside it
MODEL ?= build/signoff/whipcord/spec/model/ss/model.json
bathtub:
	$(PYTHON) -m whipcord.bathtub $(MODEL) --run "signoff run of commit $(COMMIT), bench model at ss" --plot doc/bathtub_ss.png

# The drift ramp at one corner on the model with both loops running (bench drift), on the extracted CTLE
.PHONY: drift flow
drift: netlist extract
	WHIPCORD_DRAWN=ctle $(PYTHON) benches/drift.py --corner $(CORNER)

# The logic through the stock OpenROAD flow on sky130hd, with its routed timing and power (build/flow/)
flow: tools-flow
	SIGNOFF_DIR=build/flow bash flow/run.sh

# The board coupling's baseline wander (bench wander): its ac run, then one transient of a +3 run held 4.2 us after
# balanced data through TX, coupling, channel, term and the extracted CTLE, against the link model's coupling term
# (about 5 CPU-minutes at tt)
.PHONY: wander
wander: netlist extract
	WHIPCORD_DRAWN=ctle $(PYTHON) benches/wander.py --corner $(CORNER)

# Design review R6-5: the calibration again with the rst bridge 0.2 ns late against the other outputs, at -40 C, and
# the two zeros compared (about 10 CPU-minutes)
.PHONY: ctlecal-rst-skew
ctlecal-rst-skew: netlist extract
	WHIPCORD_DRAWN=ctle $(PYTHON) benches/ctlecal.py --corner $(CORNER) --temp -40 --rst-skew 0.2

# The phase rotator's bench at one corner on its schematic (about 10 to 13 CPU-minutes): lock from power-up, all 128
# steps of the cycle up and down with the wrap, the narrowest output pulse while stepping, spacing, duty, power
.PHONY: rotator
rotator: netlist
	$(PYTHON) benches/rotator.py --corner $(CORNER) --dir build/run/rotator-$(CORNER)

# The rotator's starts at one corner on its schematic (bench rotator_relock, about 15 CPU-minutes over three
# runs side by side): the supply's ramp with the clock running, the ramp with the clock absent for 8 us, the
# operating point, and a 1 us clock stop; TEMP and VDD cross the corner (make rotator-start CORNER=ss TEMP=-40
# VDD=1.71)
.PHONY: rotator-start
rotator-start: netlist
	$(PYTHON) benches/rotator_start.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) \
		--dir build/run/rotator-start-$(CORNER)$(TEMP)
