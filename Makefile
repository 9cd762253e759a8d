# lvf: the two commands of the README.
#   make demo   set up, then sign off the comparator (the main job, on built-in defaults)
#   make test   set up, print the budget and its behavioural Monte Carlo, the labs, grade lab 1
#               (the reference must pass, the untouched template must fail), run the tests (they
#               grade labs 2 and 3, reference and template, and sign off the comparator at tt, ss and ff
#               with 30 draws, and print those tables at their end), then print the unmet list
#               that those runs leave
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
	$(BIN)/python -m pytest -q -p no:cacheprovider --durations=20 tests; rc=$$?; $(BIN)/lvf unmet; exit $$rc

clean:
	rm -rf build
