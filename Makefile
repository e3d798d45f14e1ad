# mbaza-quadmix build

CONFIG := signoff/quadmix.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test mixer bench signoff pending clean

all: test mixer

# run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# run the whole mixer at one corner and print its figures
mixer:
	signoff sim $(CONFIG) gain --corner $(CORNER)
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) power --corner $(CORNER)

# run one bench at one corner, as in make bench BENCH=tia_ac CORNER=slow_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# judge every row at every corner
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
