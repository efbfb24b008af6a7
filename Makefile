CONFIG := signoff/ember_bridge.toml
comma := ,
PYTHON ?= python3
CORNER ?= tt
VDD ?=
TEMP ?=

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: setup sim yield test check pytest layout layout-png extract model datasheet clean gmin-check powerup crossings crossings-table

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	command -v signoff ngspice patch >/dev/null
	mkdir -p build && touch $@

# every bench simulates the drawn core's extraction, so each target that simulates draws it first
sim: setup layout
	signoff sim $(CONFIG) tran --corner $(CORNER) $(AT)

yield: setup layout
	signoff sim $(CONFIG) mismatch --corner slow_cold --samples 40 $(AT)

pytest: setup
	$(PYTHON) -m pytest -q tests

# each run's folder gets the revision it was made on, which the datasheet names
check: setup layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	  git describe --always --dirty > build/signoff/$$(basename $$config .toml)/revision; \
	done

test: pytest check

layout: setup
	$(PYTHON) layout/ember_ota_core.py

# doc/ember_ota_core.png, the committed picture of the drawn core
layout-png: layout
	$(PYTHON) layout/render.py build/gds/ember_ota_core.gds doc/ember_ota_core.png

# DRC, LVS and extraction of the drawn core, and its own row on the extracted netlist
extract: layout
	signoff run signoff/ember_ota_core.toml

# the model at the five corners from its block simulations, then its long sensor records,
# written to doc/model_records.rst with the output spectrum at tt. signoff sim exits 1 here,
# because the yield rows print nothing outside slow_cold; records.py refuses a missing corner
MODEL_CORNERS := tt slow_cold fast_hot sf_hot fs_cold
model: setup layout
	-signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --out build/model
	$(PYTHON) model/records.py $(foreach corner,$(MODEL_CORNERS),build/model/spec/model/$(corner)/model.json) \
	  --minutes 10 --out doc/model_records.rst --plot doc/model_spectrum.png \
	  --run "make model on revision $$(git describe --always --dirty), parameters from the model's block simulations with the OTA core extracted"

# the datasheet and the README's results table from the last sign-off run of the front end;
# with no run on this revision, one is made first
datasheet: setup layout
	if [ "$$(cat build/signoff/ember_bridge/revision 2>/dev/null)" != "$$(git describe --always --dirty)" ]; then \
	  signoff run $(CONFIG) || exit 1; \
	  git describe --always --dirty > build/signoff/ember_bridge/revision; \
	fi
	$(PYTHON) scripts/datasheet.py --run-dir build/signoff/ember_bridge --limits signoff/ember_bridge.limits.toml \
	  --config $(CONFIG) --out doc/datasheet.md --plots doc/datasheet --readme README.md

clean:
	rm -rf build

# the ac bench at fast_hot at gmin 1e-15 and 1e-16, recorded in doc/gmin_check.rst;
# missed rows are expected here and do not stop the second run
gmin-check: setup layout
	mkdir -p build
	sed 's/gmin=1e-15/gmin=1e-16/' $(CONFIG) > build/ember_bridge_gmin16.toml
	-signoff sim $(CONFIG) ac --corner fast_hot
	-signoff sim build/ember_bridge_gmin16.toml ac --corner fast_hot

# power-up from a 1 ms ramp with a static bridge offset of -10 and +10 mV, 0 and 70 C (row
# power_on_settling), at one corner
powerup: setup layout
	signoff sim $(CONFIG) powerup --corner $(CORNER) $(AT)

# the crossings of the specification's ranges, outside CI, recorded in doc/crossings.rst;
# missed rows are expected here and do not stop the next group. crossings-table prints each
# group's values as the tables of that record
CROSSINGS := signoff/crossings/ember_bridge.toml
CROSSING_BENCHES := ac noise loop loop_replica loop_servo startup tran powerup
CROSSING_GROUPS := mixed ff_passives_high slow_cold fast_hot

crossings: setup layout
	-signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner ss_passives_low,sf_low_supply,fs_low_supply --at temp=0,70 --out build/crossings/mixed
	-signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner ff_passives_high --at vdd=0.65,1.0 --out build/crossings/ff_passives_high
	-signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner slow_cold --at vdd=0.65,1.0 --out build/crossings/slow_cold
	-signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner fast_hot --at vdd=0.65 --out build/crossings/fast_hot
	$(MAKE) crossings-table

crossings-table:
	for group in $(CROSSING_GROUPS); do \
	  echo "$$group"; \
	  $(PYTHON) scripts/crossings_table.py --limits signoff/ember_bridge.limits.toml signoff/ember_bridge.toml $(CROSSINGS) -- build/crossings/$$group/spec/values.csv || exit 1; \
	done
