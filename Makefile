# munodt: read-data receiver slice for one DQ pin and its DQS pair

PYTHON ?= build/venv/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SIGNOFF := signoff/munodt.toml

.PHONY: all netlists lane lane-cost flow test pytest signoff venv clean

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

# The typical-corner lane on transistors: its table, and its eye plot in doc/plots. A row that is not met
# yet is reported by signoff sim and listed in signoff/pending; the target fails only if the lane did not run.
LANE_RUN := build/signoff/lane_tt
lane: netlists venv
	@rm -rf $(LANE_RUN)
	@signoff sim $(SIGNOFF) lane --corner tt --out $(LANE_RUN) || echo "== signoff sim: a row above is not met at tt"
	@grep -q '^prbs_errors = ' $(LANE_RUN)/spec/lane/tt/command.log 2>/dev/null && test -s $(LANE_RUN)/spec/lane/tt/eye.png \
	  || { echo "the lane did not run to its figures: see $(LANE_RUN)/spec/lane/tt/command.log"; exit 1; }
	@cat $(LANE_RUN)/spec/table.md
	cp $(LANE_RUN)/spec/lane/tt/eye.png doc/plots/eye_tt.png

# The lane's cost against the lane of an earlier commit, run from its own worktree in build/lane_cost/reference,
# side by side at tt and ff_cold (design review V5), with the comparison of their answers; results in
# build/lane_cost. Needs the git history; fails when a criterion is missed or a run fails.
LANE_COST_JOBS ?= 3
lane-cost: netlists venv
	PYTHONPATH=model $(PYTHON) -m munodt.lane_cost --jobs $(LANE_COST_JOBS)

# The logic through the kit's stock OpenROAD flow (slow and fast corners, 5 % derate), its slacks and route
# violations, and the routed block drawn into doc/plots/layout.png by the kit's klayout module.
FLOW_RUN := build/flow
flow:
	@mkdir -p $(FLOW_RUN)
	flow/run $(FLOW_RUN) > $(FLOW_RUN)/figures.txt || { cat $(FLOW_RUN)/figures.txt; exit 1; }
	@cat $(FLOW_RUN)/figures.txt
	@! grep -q '^setup_slack_stage' $(FLOW_RUN)/figures.txt || { echo "the flow stopped before routing: no layout"; exit 1; }
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_RUN)/results/asap7/munodt_logic/base/6_final.gds doc/plots/layout.png

pytest: venv
	PYTHONPATH=model $(PYTHON) -m pytest model/tests -q

# The netlists, then the unit tests and the whole sign-off on every configuration side by side, and the list of
# what is still open; each part prints its wall time and its children's CPU time (.ci/timed). The unit tests (one
# core, about a minute) and each configuration other than the locked one (the crossed corners' short block benches,
# about 2 minutes on 8 cores) start right after the netlists and run beside the locked configuration; their output
# is kept in build/ci and printed at the end. Those stage times overlap the others; the stage table's total is make
# test's own wall time.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BESIDE := $(filter-out $(SIGNOFF),$(CONFIGS))
test: venv
	@.ci/timed netlists $(MAKE) --no-print-directory netlists
	@mkdir -p build/ci; status=0; pids=; \
	for config in $(BESIDE); do \
	  ( .ci/timed "signoff run $$config (beside $(SIGNOFF))" signoff run $$config \
	    > build/ci/$$(basename $$config .toml).log 2>&1 ) & pids="$$pids $$!"; done; \
	( .ci/timed "unit tests (beside $(SIGNOFF))" $(MAKE) --no-print-directory pytest > build/ci/pytest.log 2>&1 ) & \
	pids="$$pids $$!"; \
	echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'; \
	echo "== signoff run $(SIGNOFF)"; .ci/timed "signoff run $(SIGNOFF)" signoff run $(SIGNOFF) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BESIDE); do echo "== signoff run $$config (beside $(SIGNOFF))"; \
	  cat build/ci/$$(basename $$config .toml).log; done; \
	echo "== unit tests (beside $(SIGNOFF))"; cat build/ci/pytest.log; exit $$status

clean:
	rm -rf build/netlists build/signoff
