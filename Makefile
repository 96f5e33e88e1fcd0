PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= hbt_typ
TEMP ?= 27

.PHONY: run test model models report findings playback benchmark transient signoff venv undetermined

$(BIN)/thex: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -c constraints.txt -e ".[test]"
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

# everything here gates nothing: the optimiser over all nine models takes a while on one core
report: venv
	$(BIN)/thex report --corner $(CORNER) --temp $(TEMP)
	$(BIN)/thex findings --counts --optimiser-all
	$(BIN)/thex transient --frequency 40e9

# the committed findings pages
findings: venv
	$(BIN)/thex findings --counts --optimiser-all --out reports

playback: venv
	$(BIN)/thex playback --corner $(CORNER) --temp $(TEMP)

benchmark: venv
	$(BIN)/thex benchmark --corner $(CORNER) --temp $(TEMP)

# the self-heated reference against sinusoidal transients at one point per temperature, 5 GHz
transient: venv
	$(BIN)/thex transient

signoff: models
	signoff run signoff/hybrid_pi.toml

# the nine models again with the study's arithmetic, compared with the pinned ones in build/
undetermined: venv
	THEX_ARITHMETIC=x86-64-v2 $(BIN)/thex extract --all --build build/x86-64-v2
	$(BIN)/python -m thex.undetermined build build/x86-64-v2 --out reports/undetermined.md
