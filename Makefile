# sitter_bias: netlists, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup validate test signoff check clean

all: validate

# Python test runner; the simulators and the PDK come with the machine
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

validate:
	@for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

signoff: validate
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
