CONFIG := signoff/ember_bridge.toml
PYTHON ?= python3
CORNER ?= tt
VDD ?=
TEMP ?=

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: setup sim yield test check pytest layout extract model datasheet clean gmin-check powerup

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	command -v signoff ngspice patch >/dev/null
	mkdir -p build && touch $@

sim: setup
	signoff sim $(CONFIG) tran --corner $(CORNER) $(AT)

yield: setup
	signoff sim $(CONFIG) mismatch --corner slow_cold --samples 40 $(AT)

pytest: setup
	$(PYTHON) -m pytest -q tests

check: setup
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: pytest check

layout extract model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

# the ac bench at fast_hot at gmin 1e-15 and 1e-16, recorded in doc/gmin_check.rst;
# missed rows are expected here and do not stop the second run
gmin-check: setup
	mkdir -p build
	sed 's/gmin=1e-15/gmin=1e-16/' $(CONFIG) > build/ember_bridge_gmin16.toml
	-signoff sim $(CONFIG) ac --corner fast_hot
	-signoff sim build/ember_bridge_gmin16.toml ac --corner fast_hot

# power-up from a 1 ms ramp with a static bridge offset of -10 and +10 mV, 0 and 70 C (row
# power_on_settling), at one corner
powerup: setup
	signoff sim $(CONFIG) powerup --corner $(CORNER) $(AT)
