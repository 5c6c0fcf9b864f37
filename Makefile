# ember-carry standard cells for IHP SG13G2

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYENV_ROOT ?= /root/.pyenv
PYTHON312 ?= $(PYENV_ROOT)/versions/3.12.1/bin/python3.12
UV_VERSION = 0.13.15
IHP_GDSFACTORY = ihp-gdsfactory==2.0.1

VENV = .venv
PYTHON = $(VENV)/bin/python
STAMP = $(VENV)/.installed

# keep tool caches inside the tree, so that an empty HOME works
export UV_CACHE_DIR = $(CURDIR)/build/cache/uv
export PIP_CACHE_DIR = $(CURDIR)/build/cache/pip
export XDG_CACHE_HOME = $(CURDIR)/build/cache
export MPLCONFIGDIR = $(CURDIR)/build/cache/matplotlib

CONFIGS = signoff/central.toml signoff/ember.toml signoff/kitref.toml

# run a stage and print its wall time
timed = @start=$$(date +%s); $(1); status=$$?; \
	echo "== $(2): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

.PHONY: all venv place views extract wiring lib bound kitref grid benches adders history datasheets pictures update-views test agreement signoff check clean size study

all: datasheets

venv: $(STAMP)

$(STAMP): requirements.lock Makefile
	@echo "== set-up: Python 3.12 environment in $(VENV)"
	test -x $(PYTHON312) || { echo "no Python 3.12.1 at $(PYTHON312); set PYTHON312"; exit 1; }
	rm -rf $(VENV)
	$(PYTHON312) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check uv==$(UV_VERSION)
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(VENV)/bin/uv pip install --quiet -r requirements.lock
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(VENV)/bin/uv pip install --quiet --no-deps $(IHP_GDSFACTORY)
	touch $@

SOURCES := $(shell find ember -name '*.py') signoff/central.limits.toml
STAGES = build/stages

# the search for short nets of the cells drawn from device groups, into
# the order module beside each cell's source; views draws that order and
# never searches, so the search runs only when asked for
PLACED = ember_fadb_1 ember_famir_1 ember_famir_plain
place: $(STAMP)
	@echo "== place"
	$(call timed,$(PYTHON) -m ember.place $(PLACED),place)

# write every view into build/; the committed copies are refreshed by update-views
views: $(STAGES)/views
$(STAGES)/views: $(STAMP) $(SOURCES)
	@echo "== views"
	$(call timed,$(PYTHON) -m ember.views --out build,views)
	@mkdir -p $(STAGES) && touch $@

KIT_ADDER_CELLS = sg13g2_inv_1 sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_o21ai_1
KIT_LATCH = sg13g2_dlhq_1
# drawn for the adder comparison only, into build/reference by make views
REFERENCE_CELLS = ember_famir_plain

# the netlists that Liberty is characterised on, and that sign-off simulates,
# and the kit cells that the benches compare with: those of the kit adder
# netlist and the kit latch
extract: $(STAGES)/extract
$(STAGES)/extract: $(STAGES)/views signoff/ember.toml signoff/library.toml
	@echo "== extract"
	$(call timed,signoff extract signoff/ember.toml && \
	  signoff extract signoff/ember.toml $(KIT_ADDER_CELLS) $(KIT_LATCH) --to build/kitadder && \
	  signoff extract signoff/candidate.toml $(REFERENCE_CELLS) -D run=build/reference \
	    -D cell=$(REFERENCE_CELLS) --to build/reference/extracted --out build/reference/extract,extract)
	@touch $@

# wiring and junction capacitance and gate count of each net, from the
# extracted netlists, into reports/
wiring: $(STAGES)/extract
	@echo "== wiring"
	$(call timed,$(PYTHON) -m ember.wiring build/extracted reports,wiring)

# Liberty at every corner, then the Verilog views with their path delays
lib: $(STAGES)/lib
$(STAGES)/lib: $(STAGES)/extract
	@echo "== lib"
	$(call timed,$(PYTHON) -m ember.char --out build,lib)
	@touch $@

# ember_fadb_1 on slow silicon at the slow supply and the typical temperature,
# each arc against the default arc of the slow Liberty, into build/bound/
bound: $(STAGES)/bound
$(STAGES)/bound: $(STAGES)/lib
	@echo "== bound"
	$(call timed,$(PYTHON) -m ember.char.bound --out build,bound)
	@touch $@

# the nearest kit cells, characterised by the same code on their extracted layouts
kitref: $(STAGES)/kitref
$(STAGES)/kitref: $(STAMP) $(SOURCES) signoff/kitref.toml
	@echo "== kitref"
	$(call timed,signoff extract signoff/kitref.toml && \
	  $(PYTHON) -m ember.char --kitref signoff/kitref.toml,kitref)
	@mkdir -p $(STAGES) && touch $@

# the latch deck at the slew and load where Liberty's GATE-to-Q rise and fall
# differ most, for ember_latp_1 and the kit twin's latch at each corner; it
# fails when the deck and Liberty differ by more than 1 ps
grid: $(STAGES)/grid
$(STAGES)/grid: $(STAGES)/lib $(STAGES)/kitref
	@echo "== grid"
	$(call timed,$(PYTHON) -m ember.benches.grid --out build,grid)
	@touch $@

# the adder and latch benches of the specification, run by the project on
# the extracted netlists for the datasheets
benches: $(STAGES)/benches
$(STAGES)/benches: $(STAGES)/extract
	@echo "== benches"
	$(call timed,$(PYTHON) -m ember.benches --out build,benches)
	@touch $@

# the tables of the Adder comparison page, from the runs of make benches.
# They name the commit of each run, so all, check and CI never rewrite them;
# run it after a change of an adder and commit the tables.
adders: $(STAGES)/benches
	@echo "== adders"
	$(call timed,$(PYTHON) -m ember.views.adders --results build/benches/figures.json \
	  --out doc/adders_figures.rst,adders)

# every adder bench over every two-state history, one whole run per bench
# and corner, into reports/history_*.csv; it takes about an hour on 8 cores,
# so it runs only when asked for, never from all, check or CI
history: $(STAGES)/benches
	@echo "== history"
	$(call timed,$(PYTHON) -m ember.benches.history --out build --reports reports,history)

datasheets: $(STAGES)/datasheets
$(STAGES)/datasheets: $(STAGES)/lib $(STAGES)/bound $(STAGES)/kitref $(STAGES)/grid \
  $(STAGES)/benches
	@echo "== datasheets"
	$(call timed,$(PYTHON) -m ember.views.datasheet --out build,datasheets)
	@touch $@

# a PNG of each cell's layout in build/pictures, for the datasheets; not committed
pictures: $(STAGES)/views
	@echo "== pictures"
	$(call timed,$(PYTHON) -m ember.views.pictures --out build,pictures)

# the sizing loops of a cell on the extracted layout of each candidate, into
# reports/ and the cell's widths file; SIZE=--schematic sizes on the
# schematic instead. It takes hours, so it runs only when asked for, never
# from all, check or CI, and it resumes from build/sizing/cache after a stop.
# The mirror adder takes two runs: SIZE_CELL=ember_famir_plain (the paper's
# loop), then SIZE_CELL=ember_famir_1 (the carry inverters).
SIZE ?=
SIZE_CELL ?= ember_fadb_1
size: $(STAMP)
	@echo "== size $(SIZE_CELL)"
	$(call timed,$(PYTHON) -m ember.sizing --cell $(SIZE_CELL) --out build --reports reports $(SIZE),size)

update-views: all
	mkdir -p cdl lef verilog lib datasheets
	cp build/views/cdl/*.cdl cdl/
	cp build/views/lef/*.lef lef/
	cp build/views/verilog/*.v verilog/
	cp build/lib/*.lib lib/
	cp build/datasheets/*.md datasheets/

test: $(STAMP)
	@echo "== tests"
	@start=$$(date +%s); $(PYTHON) -m pytest -v tests --ignore=tests/after_signoff; \
	  status=$$?; echo "== tests: $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

# tests that read the reports of the sign-off runs
agreement: $(STAMP)
	@echo "== agreement with sign-off"
	@start=$$(date +%s); $(PYTHON) -m pytest -v tests/after_signoff; status=$$?; \
	  echo "== agreement: $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

# run every configuration whole, then fail if any run failed
signoff: all
	@failed=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "== signoff run $$config: $$(( $$(date +%s) - start )) s, exit $$status"; \
	  [ $$status -eq 0 ] || failed=1; \
	done; exit $$failed

# build, tests, sign-off, then the tests that read its reports, also
# under make -j
check: all
	$(MAKE) test
	$(MAKE) signoff
	$(MAKE) agreement

clean:
	rm -rf build

# the study of the unbuffered DB core on extracted netlists, into
# reports/study_db.csv; it runs only when asked for
study: $(STAGES)/extract
	@echo "== study"
	$(call timed,$(PYTHON) -m ember.study --out build --reports reports,study)
