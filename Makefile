# pamet entry points. The sample is what CI characterises and signs off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SAMPLE_CORNER := tt_025C_1v80
SAMPLE_CELLS := sky130_fd_sc_hd__dfxtp_1

ANCHOR_CORNERS := ss_n40C_1v10 tt_025C_1v10 ff_125C_1v20 ss_100C_1v40 tt_025C_1v80 ff_n40C_1v95
PAIR_CORNERS := ss_100C_1v40 tt_025C_1v80
# Anchors whose reference can't be measured yet stand in signoff/pending with their reason; the surrogate and
# validate stand on the others, and the anchor rule is checked on those.
UNMEASURED_ANCHORS := ss_n40C_1v10
SURROGATE_ANCHORS := $(filter-out $(UNMEASURED_ANCHORS),$(ANCHOR_CORNERS))
CI_ANCHORS := ff_n40C_1v95 tt_100C_1v80 ss_n40C_1v76 ff_125C_1v20
LOW_SUPPLY_CORNERS := ss_n40C_1v10 ss_n40C_1v20 tt_025C_1v10 tt_025C_1v20 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 \
    ss_n40C_1v60 ss_n40C_1v76
GRID_CORNERS := tt_025C_1v10 tt_025C_1v20
# the last commit whose searches kept the inputs' own points, for the sample's before-and-after
GRID_BEFORE := 876b499

# the reference at every corner runs this many corners side by side, each on this many simulator workers
REFERENCE_PARALLEL ?= 4
REFERENCE_JOBS ?= 2

.PHONY: venv netlists characterise constraint-grid sidecar anchors validate loops low-supply reference short-window grid drive \
    bench-surrogate validate-ci test check report

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), "pamet needs Python 3.11"'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlists: venv
	signoff extract signoff/pamet.toml
	$(PY) -m pamet.cli netlists $(SAMPLE_CELLS)

characterise: netlists
	$(PY) -m pamet.cli characterise --corner $(SAMPLE_CORNER) $(SAMPLE_CELLS)

# The sidecar alone, from the netlists already extracted; the planted faults rebuild with this. It runs at the
# step alone, because make characterise proves the step at this very corner.
sidecar: venv
	$(PY) -m pamet.cli netlists $(SAMPLE_CELLS)
	$(PY) -m pamet.cli characterise --sidecar-only --single-step --corner $(SAMPLE_CORNER) $(SAMPLE_CELLS)

# Flow run, not CI: the sample's constraint grids, from those of pamet/constraint_grids.toml or the shipped
# template, grown where direct searches between their points miss 5% or 2 ps, into that file and a report; make
# characterise then runs on them.
constraint-grid: netlists
	$(PY) -m pamet.cli constraint-grid --corner $(SAMPLE_CORNER) $(SAMPLE_CELLS)

# Flow runs, not CI: the reference at the anchor corners with their proofs, the slew pairs at two of them, and
# the anchors' report with the candidates for k. A corner that fails leaves its reason in build/anchors/records and
# the rest go on.
anchors: netlists
	$(PY) -c 'from pamet.surrogate import check_anchors; check_anchors("$(ANCHOR_CORNERS)".split())'
	total=$(words $(ANCHOR_CORNERS)); done=0; \
	for corner in $(ANCHOR_CORNERS); do \
	    pairs=--nominal-slews; case " $(PAIR_CORNERS) " in *" $$corner "*) pairs=--slew-pairs;; esac; \
	    $(PY) -m pamet.cli characterise --sidecar-only $$pairs --out build/anchors --corner $$corner \
	        $(SAMPLE_CELLS) || true; \
	    done=$$((done + 1)); echo "anchors: $$done of $$total corners done"; \
	done
	$(PY) -m pamet.cli anchors $(SAMPLE_CELLS) --corners $(ANCHOR_CORNERS)

# Flow run, not CI: the surrogate on the measured anchors, then validate over the release's held-out list, whole
# corners against make reference's proven records, and the validation report with its histograms.
validate: loops
	for corner in $(UNMEASURED_ANCHORS); do \
	    if test -f build/anchors/records/$$corner/$(SAMPLE_CELLS).json; then \
	        echo "validate: $$corner has a record now; take it out of UNMEASURED_ANCHORS"; exit 1; fi; \
	done
	$(PY) -m pamet.cli surrogate $(SAMPLE_CELLS) --anchors $(SURROGATE_ANCHORS)
	status=0; $(PY) -m pamet.cli validate --anchors $(SURROGATE_ANCHORS) --holdout tests/cases/holdout.toml \
	    --reference build/reference/records || status=$$?; \
	$(PY) -m pamet.cli report --out reports && exit $$status

loops: netlists
	$(PY) -m pamet.cli loops $(SAMPLE_CELLS) --all

# Flow run, not CI: the reference with its step, spacing and tolerance proofs at the low-supply corners and at the
# sample's corner beside them, with setup and hold at the grid centre on each corner's settled setting. A corner
# that fails leaves its reason in build/low-supply/records and the rest go on. The settled settings go into
# pamet/settings.toml.
low-supply: netlists
	total=$(words $(LOW_SUPPLY_CORNERS) $(SAMPLE_CORNER)); done=0; \
	for corner in $(LOW_SUPPLY_CORNERS) $(SAMPLE_CORNER); do \
	    $(PY) -m pamet.cli characterise --sidecar-only --centre-constraints --out build/low-supply --corner $$corner \
	        $(SAMPLE_CELLS) || true; \
	    done=$$((done + 1)); echo "low-supply: $$done of $$total corners done"; \
	done
	$(PY) -m pamet.cli reference $(SAMPLE_CELLS) --corners $(LOW_SUPPLY_CORNERS) $(SAMPLE_CORNER) \
	    --records build/low-supply/records \
	    --name low-supply --title "The reference of sky130_fd_sc_hd__dfxtp_1 at the low-supply corners" \
	    --settings pamet/settings.toml

# Flow run, not CI: the reference at every corner, shipped and ours, at the nominal slews: both loops and both data
# edges on the ladder, with the step, spacing and tolerance proofs. Corners run side by side; each prints its
# progress into build/reference/CORNER.out, and a corner that fails leaves its reason in build/reference/records while
# the rest go on. The lowest supplies, whose runs are longest, start first.
reference: netlists
	corners=$$($(PY) -c 'from pamet.corners import corner_table; print(" ".join(c.name for c in sorted( \
	    corner_table(), key=lambda c: (c.vdd, "stf".index(c.process[0]), c.temp))))'); \
	total=$$(echo $$corners | wc -w); rm -rf build/reference/done; mkdir -p build/reference/done; \
	printf '%s\n' $$corners | xargs -P $(REFERENCE_PARALLEL) -I{} sh -c \
	    '$(PY) -m pamet.cli characterise --sidecar-only --nominal-slews --jobs $(REFERENCE_JOBS) --out build/reference \
	        --corner {} $(SAMPLE_CELLS) > build/reference/{}.out 2>&1; status=$$?; touch build/reference/done/{}; \
	     echo "reference: $$(ls build/reference/done | wc -l) of '"$$total"' corners done ({}, exit $$status)"'; \
	$(PY) -m pamet.cli reference $(SAMPLE_CELLS) --corners $$corners --records build/reference/records \
	    --name reference --title "The reference of sky130_fd_sc_hd__dfxtp_1 at every corner"

# Flow run, not CI: the short-window search at the measured anchors and at every other corner that make reference
# measured, each with its proof at the next tolerance, against the reference's records there.
short-window: venv
	$(PY) -m pamet.cli short-window $(SAMPLE_CELLS) --corners $(SURROGATE_ANCHORS) --prove --reference build/reference \
	    --others $$($(PY) -c 'from pamet.corners import corner_table; print(" ".join(c.name for c in corner_table()))')

# Flow run, not CI: the Norton drive proven against voltage sources at the sample's corner.
drive: netlists
	$(PY) -m pamet.cli drive-proof $(SAMPLE_CELLS) --corner $(SAMPLE_CORNER)

# Flow run, not CI: the reference on the time base at the two typical low-supply corners and at the sample's, and
# the sample's sidecar-only run at GRID_BEFORE in a worktree of that commit, which shares the run cache.
grid: netlists
	total=$(words $(GRID_CORNERS) $(SAMPLE_CORNER)); done=0; \
	for corner in $(GRID_CORNERS) $(SAMPLE_CORNER); do \
	    $(PY) -m pamet.cli characterise --sidecar-only --out build/grid --corner $$corner $(SAMPLE_CELLS) || true; \
	    done=$$((done + 1)); echo "grid: $$done of $$total corners done"; \
	done
	rm -rf build/grid/before build/grid/earlier && git worktree prune
	git worktree add --detach build/grid/before $(GRID_BEFORE)
	mkdir -p build/grid/earlier && ln -s $(CURDIR)/build/netlists $(CURDIR)/build/cache build/grid/earlier/
	cd build/grid/before && PAMET_BUILD=$(CURDIR)/build/grid/earlier $(CURDIR)/$(PY) -m pamet.cli characterise \
	    --sidecar-only --corner $(SAMPLE_CORNER) $(SAMPLE_CELLS)
	git worktree remove --force build/grid/before
	$(PY) -m pamet.cli reference $(SAMPLE_CELLS) --corners $(GRID_CORNERS) $(SAMPLE_CORNER) --records build/grid/records \
	    --name grid --title "The reference of sky130_fd_sc_hd__dfxtp_1 on one time base" \
	    --compare build/grid/earlier/lib/$(SAMPLE_CORNER)/$(SAMPLE_CELLS).metastability.json \
	    build/grid/earlier/records/$(SAMPLE_CORNER)/$(SAMPLE_CELLS).json \
	    build/grid/lib/$(SAMPLE_CORNER)/$(SAMPLE_CELLS).metastability.json \
	    build/grid/records/$(SAMPLE_CORNER)/$(SAMPLE_CELLS).json --before-name "commit $(GRID_BEFORE)"

# a benchmark, not a test: the reference of make reference at every corner against the loops and the anchors of
# make anchors
bench-surrogate: loops
	$(PY) -m pamet.cli bench-surrogate $(SAMPLE_CELLS) --anchors $(SURROGATE_ANCHORS)

test: venv
	$(PY) -m pytest -q

check: characterise validate-ci
	$(PY) -m pytest -q
	signoff run signoff/pamet.toml

# the CI's own anchors, the slave loop alone at four corners, and validate at the sample's corner against the
# reference that make characterise already ran there
validate-ci: characterise
	for corner in $(CI_ANCHORS); do \
	    $(PY) -m pamet.cli slave-anchor --out build/ci-anchors --corner $$corner $(SAMPLE_CELLS) || exit 1; \
	done
	$(PY) -m pamet.cli validate --records build/ci-anchors/records --anchors $(CI_ANCHORS) \
	    --holdout tests/cases/holdout-ci.toml

report: venv
	$(PY) -m pamet.cli report --out reports
