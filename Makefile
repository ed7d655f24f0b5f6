# pamet entry points. The sample is what CI characterises and signs off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SAMPLE_CORNER := tt_025C_1v80
SAMPLE_CELLS := sky130_fd_sc_hd__dfxtp_1

.PHONY: venv netlists characterise sidecar test check report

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

# the sidecar alone, from the netlists already extracted; the planted faults rebuild with this
sidecar: venv
	$(PY) -m pamet.cli netlists $(SAMPLE_CELLS)
	$(PY) -m pamet.cli characterise --sidecar-only --corner $(SAMPLE_CORNER) $(SAMPLE_CELLS)

test: venv
	$(PY) -m pytest -q

check: characterise
	$(PY) -m pytest -q
	signoff run signoff/pamet.toml

report: venv
	$(PY) -m pamet.cli report --out reports
