# obtick: the two set-up commands of the README.
PY ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: library test deps release

# Python packages the project imports (pyproject.toml); the EDA tools come with the machine.
deps:
	$(PY) -m pip install -q --disable-pip-version-check "gdstk>=1.0" numpy jinja2 pytest 2>&1 \
	  | grep -v -i "running pip as the 'root' user" || true
	$(PY) -c "import gdstk, numpy, jinja2, pytest"

# Build the library; also installs the `obtick` command (editable) for interactive use.
library: deps
	$(PY) -m pip install -q --disable-pip-version-check --no-deps -e . 2>&1 \
	  | grep -v -i "running pip as the 'root' user" || true
	$(PY) -m obtick.cli build all

# Run every CI stage from this checkout (uses PYTHONPATH, installs nothing else).
test: deps
	$(PY) tools/ci_stages.py

# Cut a release folder (build/release/obtick-<version>/); refused while unmet.toml holds a row.
release: deps
	$(PY) -m obtick.cli release
