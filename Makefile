# munodt: read-data receiver slice for one DQ pin and its DQS pair

PYTHON ?= build/venv/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SIGNOFF := signoff/munodt.toml

.PHONY: all netlists lane test pytest signoff venv clean

all: netlists

netlists: $(NETLISTS)

# xschem writes no parameters on a top .subckt line, so the defaults of the
# cell's symbol template (wl, and u on the arrays) are appended to it here.
build/netlists/%.spice: cells/%.sch cells/%.sym cells/xschemrc $(wildcard cells/asap7/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile cells/xschemrc --tcl 'set undo_type memory' -n -s -q -x -o $(@D) $< >$(@D)/$*.xschem.log 2>&1
	@params=$$(sed -n 's/^template="name=[^ ]*\(.*\)"}*$$/\1/p' cells/$*.sym); \
	  sed -i "s/^\.subckt $* .*/&$$params/" $@
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; rm -f $@; exit 1; }

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy matplotlib pytest cocotb

# the typical-corner lane on transistors; its eye plot goes to docs/plots
lane: netlists venv
	signoff sim $(SIGNOFF) lane --corner tt
	cp build/signoff/munodt.sim.lane/spec/lane/tt/eye.png docs/plots/eye_tt.png

pytest: venv
	PYTHONPATH=model $(PYTHON) -m pytest model/tests -q

# the whole sign-off, then the list of what is still open
test: netlists pytest
	@echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'
	signoff run $(SIGNOFF)

clean:
	rm -rf build/netlists build/signoff
