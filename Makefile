# ------------------------------------------------------------------------------
# Makefile    builds the library's views and signs them off
# ------------------------------------------------------------------------------

SHELL  := bash
PYTHON ?= python3
STAMP  := build/.installed
CONFIG := signoff/adroit.toml

# Each step prints its wall and CPU time, so the CI budget is measured.
timed = TIMEFORMAT='step $(1): %R s wall, %U s user, %S s system'; time $(2)

.PHONY: all install views update test signoff check clean

all: views

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

$(STAMP): pyproject.toml
	@mkdir -p build
	@$(call timed,install,$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]')
	@touch $@

install: $(STAMP)

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: $(STAMP)
	@$(call timed,views,$(PYTHON) -m adroit.views --gds build/gds --lef build/lef)

# Copies the built LEF over the committed one; signoff's rebuilt check compares them.
update: views
	cp build/lef/*.lef lef/
	$(PYTHON) -m adroit.tech.document > doc/template.rst

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: views
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests)

signoff: views
	@$(call timed,signoff,signoff run $(CONFIG))

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
