# mbaza-quadmix build

CONFIG := signoff/quadmix.toml
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/switch_core.gds

.PHONY: all packages test layout pictures mixer bench signoff pending clean

all: test layout mixer

# install the measurement scripts' packages
packages:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# run the measurement tests
test: packages
	$(PYTHON) -m pytest -v tests

# draw the layouts from their Magic scripts
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	$(MAGIC) $< $@

# redraw the layout pictures in doc/
pictures: layout
	$(KLAYOUT_PYTHON) scripts/layout_picture.py build/layout/switch_core.gds doc/switch_core.png --width 1200 --height 330

# run the whole mixer at one corner and print its figures
mixer: packages layout
	signoff sim $(CONFIG) gain function power --corner $(CORNER)

# run one bench at one corner, as in make bench BENCH=tia_ac CORNER=slow_cold
bench: packages layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# judge every row at every corner
signoff: packages layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
