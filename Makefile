# azul-tock channel

VENV := .venv
PYTHON := $(VENV)/bin/python
JOBS ?= 2
CORNER ?= typical
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_BLOCKS := csa_amp csa_feedback discriminator injector trim_dac
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv typical test corners layout pictures model datasheet trim_dac clean

all: typical

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# whole channel at typical: 2 fC hit at 2 us, 2 fC test charge at 3 us
typical: venv layout
	signoff sim signoff/azul.toml typical --corner typical

# measurement tests, each drawn block's and the channel's own checks, then
# every row at every corner
test: venv layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(LAYOUT_BLOCKS:%=signoff/%.toml) signoff/channel.toml signoff/azul.toml; do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

trim_dac:
	$(PYTHON) tools/make_trim_dac.py analog/trim_dac.spice

# every bench at the three corners, the crossing corners, then doc/corners.md
corners: venv layout
	$(PYTHON) tools/make_corners.py --jobs $(JOBS)

# the drawn blocks, each from its own Magic script in its own run folder,
# then the channel's top level over them
layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds) build/layout/channel.gds

build/layout/channel.gds: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../$< > magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "make layout: $* was not written (build/layout/$*/magic.log)"; tail -20 build/layout/$*/magic.log; exit 1; }

# the drawn channel, for the README
pictures: doc/layout.png

doc/layout.png: build/layout/channel.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $@ $(filter %.gds,$^)

# block simulations, the model and its trim search over the 30 mismatch
# samples, at one corner
model: venv layout
	@echo "make model: block simulations, the model and the transistor jitter estimate at $(CORNER), about 3 minutes"
	signoff sim signoff/azul.toml model --corner $(CORNER) --out build/model/$(CORNER)
	@echo "make model: trim search over 30 mismatch samples at $(CORNER), about 5 minutes on 8 cores"
	signoff sim signoff/azul.toml trim --corner $(CORNER) --out build/model/$(CORNER)-trim
	$(PYTHON) tools/model_report.py build/model/$(CORNER)/spec/model/$(CORNER) build/model/$(CORNER)-trim/spec/trim

# doc/datasheet.md and its plots from the finished runs in build/signoff, after
# make test if there are none yet. The signoff sim runs add the curves that
# signoff run leaves out (the response bench has no row, and jitter is a row at
# 2 fC and 100 fF). Their exit status is ignored because signoff sim holds the
# jitter at 1 fC or on 150 fF to that row and can fail it, so the generator
# fails on any figure that is missing instead.
datasheet: venv
	test -f build/signoff/azul/report.json || $(MAKE) test
	signoff sim signoff/azul.toml response --corner typical --at qhit=1f,2f,10f -j $(JOBS) --out build/datasheet/response || true
	signoff sim signoff/azul.toml response --corner slow,fast -j $(JOBS) --out build/datasheet/response_corners || true
	signoff sim signoff/azul.toml jitter --corner typical --at qhit=1f,5f,10f -j $(JOBS) --out build/datasheet/jitter || true
	signoff sim signoff/azul.toml jitter --corner typical,slow,fast --at csens=50f,100f,150f -j $(JOBS) --out build/datasheet/jitter_csens || true
	$(PYTHON) tools/datasheet.py --run-name "signoff run of signoff/azul.toml and each drawn cell's configuration, \
	at commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- . ':!doc/datasheet.md' ':!doc/datasheet')" || echo ' with uncommitted changes')"

clean:
	rm -rf build $(VENV)
