CELLS := term bias ctle replica clkbuf slicer thdac gray tspc_dff tspc_div2

NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
PYTHON ?= python3

.PHONY: netlist test lane channel review clean

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*\b' $@ || (echo "$@: no .subckt $*" && rm -f $@ && exit 1)

bench-%: netlist
	$(PYTHON) benches/run.py benches/$*.sp --corner $(CORNER)

clean:
	rm -rf build

test: netlist
	$(PYTHON) -m pytest -q tests

lane: netlist
	$(PYTHON) benches/lane.py --corner $(CORNER) --plot doc/eye_$(CORNER).png

channel:
	$(PYTHON) benches/channel.py --plot doc/channel.png

# Runs for the design review's findings: DAC step over temperature on the bias block (every corner),
# the demux from each divider start state (tt), and the replica's known answers under mismatch (tt).
review: netlist
	for corner in tt ss ff; do $(PYTHON) benches/run.py benches/dac_temp.sp --corner $$corner --cells bias,thdac \
	  --dir build/run/dac_temp-$$corner | grep -E '^dac_' | sed "s/^/$$corner /" || exit 1; done
	$(PYTHON) benches/demux_states.py --corner tt
	$(PYTHON) benches/replica_known_answer.py
