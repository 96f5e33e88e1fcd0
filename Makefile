PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= hbt_typ
TEMP ?= 27

.PHONY: run test model models report playback benchmark signoff venv

$(BIN)/thex: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	$(BIN)/python -c "from thex import readings, scan; scan.warm(); readings.warm()"
	touch $@

venv: $(BIN)/thex

run: venv
	$(BIN)/thex extract --corner $(CORNER) --temp $(TEMP)
	$(BIN)/thex playback --corner $(CORNER) --temp $(TEMP)

test: venv
	$(BIN)/python -m pytest -q

model: venv
	$(BIN)/thex extract --corner $(CORNER) --temp $(TEMP)

models: venv
	$(BIN)/thex extract --all

report: venv
	$(BIN)/thex report --corner $(CORNER) --temp $(TEMP)

playback: venv
	$(BIN)/thex playback --corner $(CORNER) --temp $(TEMP)

benchmark: venv
	$(BIN)/thex benchmark --corner $(CORNER) --temp $(TEMP)

signoff: models
	signoff run signoff/hybrid_pi.toml
