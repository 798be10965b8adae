# Balqua pixel front end

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RESET_PHOTONS := 0.1n,0.3n,0.6n,1.0n

.PHONY: deps sim test photon-in-reset clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }

sim: deps
	signoff sim signoff/balqua.toml pixel --corner tt

test: deps
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# R6: the pixel with a second photon at four points of reset, every corner
photon-in-reset: deps
	@for corner in $(CORNERS); do \
		signoff sim signoff/balqua.toml pixel --corner $$corner --at reset_photon=$(RESET_PHOTONS) || exit 1; \
	done

clean:
	rm -rf build spec
