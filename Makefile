# mbaza-quadmix build

CONFIG := signoff/quadmix.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all packages test mixer bench signoff pending clean

all: test mixer

# install the measurement scripts' packages
packages:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# run the measurement tests
test: packages
	$(PYTHON) -m pytest -v tests

# run the whole mixer at one corner and print its figures
mixer: packages
	signoff sim $(CONFIG) gain function power --corner $(CORNER)

# run one bench at one corner, as in make bench BENCH=tia_ac CORNER=slow_cold
bench: packages
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# judge every row at every corner
signoff: packages
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
