# munodt: read-data receiver slice for one DQ pin and its DQS pair

PYTHON ?= build/venv/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists lane test pytest clean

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

clean:
	rm -rf build/netlists build/signoff build/runs
