# ------------------------------------------------------------------------------
# Makefile    builds the library's views and signs them off
# ------------------------------------------------------------------------------

SHELL  := bash
PYTHON ?= python3
STAMP  := build/.installed
CONFIG := signoff/adroit.toml
BLOCK  := build/block
DESIGN := flow/designs/inv_chain/config.mk
ROUTED := $(BLOCK)/results/adroit/inv_chain/base

# Each step prints its wall and CPU time, so the CI budget is measured.
timed = TIMEFORMAT='step $(1): %R s wall, %U s user, %S s system'; time $(2)

.PHONY: all install views extract lib verilog datasheet platform block update test signoff check clean

all: datasheet block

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

# Kit cells are extracted beside the library's own for the datasheets.
extract: views
	@$(call timed,extract,signoff extract $(CONFIG) $$($(PYTHON) -c 'from adroit.cells import CELLS, peers; print(*CELLS, *peers())'))

lib: extract
	@$(call timed,characterise,$(PYTHON) -m adroit.characterise --out build/lib --peers build/lib/peers)

# ------------------------------------------------------------------------------
# Views made from the committed Liberty
# ------------------------------------------------------------------------------

verilog: $(STAMP)
	@$(call timed,verilog,$(PYTHON) -m adroit.verilog --out build/verilog)

datasheet: lib verilog
	@$(call timed,datasheet,$(PYTHON) -m adroit.datasheet --out build/doc/datasheet)

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

platform: $(STAMP)
	@$(call timed,platform,$(PYTHON) -m adroit.flow --out build/flow)

# The flow starts afresh each time, since it would not see a changed view.
block: views platform
	@rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	@$(call timed,block,$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(DESIGN) \
		WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$$(nproc) > $(BLOCK)/flow.log 2>&1) \
		|| { tail -40 $(BLOCK)/flow.log; exit 1; }
	@set -o pipefail; $(PYTHON) -m adroit.block $(ROUTED)/6_final.def --lef lef/*.lef | tee $(BLOCK)/summary.txt

# Copies built views over the committed ones; signoff's rebuilt check compares them.
update: views lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/lib/peers/*.lib doc/datasheet/
	$(PYTHON) -m adroit.verilog --out verilog
	$(PYTHON) -m adroit.datasheet --out doc/datasheet
	$(PYTHON) -m adroit.tech.document > doc/template.rst
	$(PYTHON) -m adroit.flow --out flow
	$(PYTHON) -m adroit.glitch --deck benches/icg_glitch.sp
	$(PYTHON) -m adroit.powerup --deck benches/power_up.sp
	$(PYTHON) -m adroit.lector --deck benches/lector_leakage.sp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: datasheet
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests)

signoff: datasheet block
	@$(call timed,signoff,signoff run $(CONFIG))

check: block test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
