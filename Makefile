CELLS := term bias ctle replica clkbuf slicer thdac gray tspc_dff tspc_div2 rotator

NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
PYTHON ?= python3

.PHONY: netlist test lane model channel review clean lint logic layout-png extract

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*\b' $@ || (echo "$@: no .subckt $*" && rm -f $@ && exit 1)

bench-%: netlist
	$(PYTHON) benches/run.py benches/$*.sp --corner $(CORNER)

clean:
	rm -rf build

test: netlist lint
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

lane: netlist extract
	WHIPCORD_DRAWN=ctle $(PYTHON) benches/lane.py --corner $(CORNER) --plot doc/eye_$(CORNER).png

channel:
	$(PYTHON) benches/channel.py --plot doc/channel.png

# The corner's link parameters for the logic bench's corner cases (a generated file, its command inside)
model: netlist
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
flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh
