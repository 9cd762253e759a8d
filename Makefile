# lvf: the two commands of the README.
#   make demo   set up, then sign off the comparator (the main job, on built-in defaults)
#   make test   set up, print the budget and its behavioural Monte Carlo, the labs, grade labs 1 and
#               3 (references must pass, untouched templates must fail), sign off the
#               comparator (before the first release a miss stands in the unmet list: exit 1 is
#               taken, an error is not), print the unmet list, run the tests
PY ?= python3
VENV := .venv
BIN := $(VENV)/bin
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

.PHONY: setup demo test signoff unmet spec budget clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

demo: signoff

signoff: setup
	$(BIN)/lvf signoff comparator; test $$? -le 1  # a miss (exit 1) is printed and stands in the unmet list

unmet: setup
	$(BIN)/lvf unmet

spec: setup
	$(BIN)/lvf spec

budget: setup
	$(BIN)/lvf budget

test: setup
	$(BIN)/lvf budget
	$(BIN)/lvf labs
	$(BIN)/lvf grade 1 --ref
	rm -rf build/ci-work
	$(BIN)/lvf open 1 --work build/ci-work
	$(BIN)/lvf grade 1 --work build/ci-work --mc 5; test $$? -eq 1  # the untouched template must fail
	$(BIN)/lvf grade 3 --ref
	$(BIN)/lvf open 3 --work build/ci-work
	$(BIN)/lvf grade 3 --work build/ci-work --corners tt --mc 2; test $$? -eq 1  # lab 3's template must fail
	$(BIN)/lvf signoff comparator --jobs 2; test $$? -le 1  # a miss stands in the unmet list below
	$(BIN)/lvf unmet
	$(BIN)/python -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
