# Long records with the pixel model, and the datasheet curves

PYTHON ?= python3
MODEL ?= model/balqua_pixel.sv
PARAMS ?=
COUNT_RATE_FIGURE ?= doc/count_rate.png
# each record point is one vvp run; at most this many at a time
RECORD_JOBS ?= 1
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_REVISION = $(shell git log -1 --format=%h -- $(MODEL) 2>/dev/null)
RECORD_NOTE = make count-rate: $(MODEL) at $(or $(MODEL_REVISION),an uncommitted revision), $(if $(PARAMS),fitted tt parameters of $(PARAMS),default parameters), 2000 Poisson photons a point, idle gaps cut to 5 ns after re-arm

.PHONY: count-rate reset-window plots record-tools

record-tools:
	@command -v iverilog >/dev/null || { echo "records: iverilog is not installed"; exit 1; }
	@command -v vvp >/dev/null || { echo "records: vvp is not installed"; exit 1; }
	@test -f $(MODEL) || { echo "records: the model $(MODEL) is missing"; exit 1; }

# output count rate against photon rate at codes 0, 3 and 7
count-rate: record-tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m balqua.records count-rate --model $(MODEL) $(if $(PARAMS),--params $(PARAMS)) \
		--out build/records --jobs $(RECORD_JOBS) --figure $(COUNT_RATE_FIGURE) --note "$(RECORD_NOTE)"

# detections that start in reset, and their charge, at code 3
reset-window: record-tools
	$(PYTHON) -m balqua.records reset-window --model $(MODEL) $(if $(PARAMS),--params $(PARAMS)) --out build/records --jobs $(RECORD_JOBS)

# datasheet curves, the hold-off one corner at a time
plots: deps layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@mkdir -p build
	signoff sim signoff/balqua.toml pixel --corner tt --samples 0 --out build/signoff/plots_pixel > build/plots_pixel.txt 2>&1; \
		grep '^pixel ' build/plots_pixel.txt || { cat build/plots_pixel.txt; echo "plots: the pixel run gave no figures"; exit 1; }
	@for corner in $(PLOT_CORNERS); do \
		signoff sim signoff/balqua.toml holdoff --corner $$corner --samples 0 \
			--out build/signoff/plots_holdoff_$$corner > build/plots_holdoff_$$corner.txt 2>&1; \
		grep '^holdoff ' build/plots_holdoff_$$corner.txt || \
			{ cat build/plots_holdoff_$$corner.txt; echo "plots: the holdoff run at $$corner gave no figures"; exit 1; }; \
	done
	$(PYTHON) -m balqua.plots --pixel build/signoff/plots_pixel/spec/pixel/tt/pixel.raw \
		$(foreach corner,$(PLOT_CORNERS),--holdoff $(corner)=build/signoff/plots_holdoff_$(corner)/spec/holdoff/$(corner)/holdoff.raw) \
		doc
