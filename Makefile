# mbaza-quadmix build

CONFIG := signoff/quadmix.toml
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := switch_core lo_buffer bias gm opamp tia_feedback
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)
EXTRACTED := $(BLOCKS:%=build/extracted/%.merged.spice)
PLOT := $(PYTHON) scripts/datasheet_plots.py
RESPONSE_SIM := signoff sim $(CONFIG) tia_ac --corner tt,slow_cold,fast_cold -j 2 --out build/plots/tia_ac
IMAGE_SIM := signoff sim $(CONFIG) iq_mismatch --corner tt --samples 20 -j 2 --out build/plots/iq_mismatch
NOISE_SIM := signoff sim $(CONFIG) noise --corner tt -j 1 --out build/plots/noise
BLOCKER_MODEL_SIM := signoff sim $(CONFIG) model --corner slow_cold --out build/plots/blocker_model
BLOCKER_LEVELS_SIM := signoff sim studies/by_hand.toml blocker_levels --corner slow_cold --out build/plots/blocker_levels
TWO_TONE_SIM := signoff sim studies/by_hand.toml two_tone --corner tt,slow_cold -j 1 --out build/two_tone/transistors
TWO_TONE_MODEL_SIM := signoff sim $(CONFIG) model --corner tt,slow_cold -j 1 --out build/two_tone/model
# Each run's simulations share this many workers, so a target uses this many cores at most.
WORKERS ?= 3

.PHONY: all packages test layout extracted pictures plots plot_response plot_image plot_noise plot_blocker mixer bench study blocker_study two_tone crossed noise_injection signoff pending clean

all: test extracted mixer

# install the measurement scripts' packages
packages:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# run the measurement tests
test: packages
	$(PYTHON) -m pytest -v tests

# draw the layouts from their Magic scripts
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl scripts/add_extblock.py
	$(MAGIC) $< $@

# extract each drawn block and merge its parallel fingers
# Magic writes one instance per finger, which made the whole-mixer transients about twice as slow.
extracted: $(EXTRACTED)

build/extracted/%.merged.spice: build/layout/%.gds scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@ --schematic cells/$*.spice

# redraw the layout pictures in doc/
pictures: layout
	$(KLAYOUT_PYTHON) scripts/layout_picture.py build/layout/switch_core.gds doc/switch_core.png --width 1200 --height 330
	$(KLAYOUT_PYTHON) scripts/layout_picture.py build/layout/lo_buffer.gds doc/lo_buffer.png --width 800 --height 450
	$(KLAYOUT_PYTHON) scripts/layout_picture.py build/layout/gm.gds doc/gm.png --width 800 --height 470
	$(KLAYOUT_PYTHON) scripts/layout_picture.py build/layout/opamp.gds doc/opamp.png --width 600 --height 730
	$(KLAYOUT_PYTHON) scripts/layout_picture.py build/layout/tia_feedback.gds doc/tia_feedback.png --width 1000 --height 470
	$(KLAYOUT_PYTHON) scripts/layout_picture.py build/layout/bias.gds doc/bias.png --width 600 --height 490

# draw the datasheet's plots into doc/plots and remake the layout pictures beside them
# Each plot's simulations use two cores at most, so the plots are made one after another.
plots: pictures plot_response plot_image plot_noise plot_blocker
.NOTPARALLEL: plots

# TIA baseband response at three corners
plot_response: packages
	$(RESPONSE_SIM)
	$(PLOT) response build/plots/tia_ac doc/plots/baseband_response.png --target $@ --command "$(RESPONSE_SIM)"

# image rejection of the 20 fixed-seed mismatch samples
plot_image: packages extracted
	$(IMAGE_SIM)
	$(PLOT) image build/plots/iq_mismatch doc/plots/image_rejection.png --samples 20 --target $@ --command "$(IMAGE_SIM)"

# input-referred noise against baseband offset
plot_noise: packages extracted
	$(NOISE_SIM)
	$(PLOT) noise build/plots/noise doc/plots/noise.png --target $@ --command "$(NOISE_SIM)"

# gain change against blocker level on the model at slow_cold, with transistor runs at four levels
# The sweep also records the model's two-tone intercept against tone level in doc/model_sweep.csv.
# signoff sim exits non-zero when a row misses, so make goes on past the model bench, and the
# sweep then refuses coefficients that the run did not write.
plot_blocker: packages extracted
	-MODEL_BENCH_WORKERS=$(WORKERS) $(BLOCKER_MODEL_SIM)
	MODEL_BENCH_WORKERS=$(WORKERS) $(BLOCKER_LEVELS_SIM)
	$(PYTHON) scripts/model_sweep.py build/plots/blocker_model/spec/model/slow_cold_model_blocker_1/coefficients.txt --output doc/model_sweep.csv --run "make plot_blocker at commit $$(git rev-parse --short HEAD)"
	$(PLOT) blocker build/plots/blocker_levels doc/plots/blocker_desense.png --sweep doc/model_sweep.csv --target $@ --command "$(BLOCKER_LEVELS_SIM)"

# transistor two-tone IIP3 at tt and slow_cold against the model's, into doc/two_tone.csv
# Each corner's two-tone record takes two cores, so the model bench runs after it.
two_tone: packages extracted
	$(TWO_TONE_SIM)
	-MODEL_BENCH_WORKERS=$(WORKERS) $(TWO_TONE_MODEL_SIM)
	$(PYTHON) scripts/two_tone_table.py build/two_tone/transistors build/two_tone/model --corners tt,slow_cold --output doc/two_tone.csv --run "make two_tone at commit $$(git rev-parse --short HEAD)"

# run the whole mixer at one corner and print its figures
mixer: packages extracted
	signoff sim $(CONFIG) gain function power --corner $(CORNER)

# run one bench at one corner, as in make bench BENCH=tia_ac CORNER=slow_cold
bench: packages extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# run a study bench by hand, as in make study BENCH=core_impedance CORNER=slow_cold
study: packages extracted
	signoff sim studies/by_hand.toml $(BENCH) --corner $(CORNER) --out build/studies/$(BENCH)

# run the blocker side study at slow_cold and write its table into doc/
# It runs 20 whole-mixer transients, six at a time by default.
blocker_study: packages extracted
	$(PYTHON) scripts/blocker_study.py --table doc/blocker_study.csv --run "make blocker_study at commit $$(git rev-parse --short HEAD)"

# check the noise referral with tones injected at one switch and one degeneration half
noise_injection:
	$(MAKE) study BENCH=noise_injection CORNER=tt

# run one bench at the crossed corners, as in make crossed BENCH=tia_ac
crossed: packages extracted
	signoff sim studies/crossed.toml $(BENCH) --corner slow_cold_high,fast_hot_low,slow_bcs_cold,fast_wcs_cold --out build/crossed/$(BENCH)

# judge every row at every corner
signoff: packages extracted
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
