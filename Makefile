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

CONFIGS = signoff/central.toml signoff/ember.toml

.PHONY: all venv views update-views test signoff check clean

all: views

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

# write every view into build/; the committed copies are refreshed by update-views
views: $(STAMP)
	@echo "== views"
	$(PYTHON) -m ember.views --out build

update-views: $(STAMP)
	$(PYTHON) -m ember.views --out build --commit

test: $(STAMP)
	@echo "== tests"
	@start=$$(date +%s); $(PYTHON) -m pytest -v tests; status=$$?; \
	  echo "== tests: $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

# run every configuration whole, then fail if any run failed
signoff: views
	@failed=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "== signoff run $$config: $$(( $$(date +%s) - start )) s, exit $$status"; \
	  [ $$status -eq 0 ] || failed=1; \
	done; exit $$failed

# tests first, then sign-off, also under make -j
check: test
	$(MAKE) signoff

clean:
	rm -rf build
