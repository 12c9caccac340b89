# azul-tock channel

VENV := .venv
PYTHON := $(VENV)/bin/python
JOBS ?= 2
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv typical test corners layout model datasheet trim_dac clean

all: typical

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# whole channel at typical: 2 fC hit at 2 us, 2 fC test charge at 3 us
typical: venv
	signoff sim signoff/azul.toml typical --corner typical

# measurement tests, then every row at every corner
test: venv
	$(PYTHON) -m pytest -q tests
	signoff run signoff/azul.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

trim_dac:
	$(PYTHON) tools/make_trim_dac.py analog/trim_dac.spice

# every bench at the three corners, the crossing corners, then doc/corners.md
corners: venv
	$(PYTHON) tools/make_corners.py --jobs $(JOBS)

layout model datasheet:
	@echo "make $@: not built yet"; exit 1

clean:
	rm -rf build $(VENV)
