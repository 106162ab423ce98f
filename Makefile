# obtick: the two set-up commands of the README.
PY ?= python3

.PHONY: library test install

install:
	$(PY) -m pip install -q -e . 2>&1 | grep -v -i "running pip as the 'root' user" || true
	$(PY) -c "import gdstk, numpy, jinja2, pytest"

library: install
	$(PY) -m obtick.cli build all

test: install
	$(PY) tools/ci_stages.py
