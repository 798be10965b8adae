# Balqua pixel front end

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
# layout/draw.tcl holds the helpers that the block scripts source
LAYOUTS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RESET_PHOTONS := 0.1n,0.3n,0.6n,1.0n

.PHONY: deps sim layout layout-png test photon-in-reset supply-order crossings switch-edge rearm-sweep plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }

sim: deps
	signoff sim signoff/balqua.toml pixel --corner tt

# each script draws its block and writes build/layout/BLOCK.gds
layout:
	@mkdir -p build/layout
	@for block in $(LAYOUTS); do \
		rm -f build/layout/$$block.gds; \
		$(MAGIC) layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1; \
		test -s build/layout/$$block.gds || { cat build/layout/$$block.log; echo "layout: $$block.gds was not written"; exit 1; }; \
		echo "layout: build/layout/$$block.gds"; \
	done

# datasheet pictures of the drawn blocks; the kit's Python has the klayout module
layout-png: layout
	$(PYTHON_EXE) layout/png.py doc $(foreach block,$(LAYOUTS),build/layout/$(block).gds)

test: deps layout
	$(PYTHON) -m pytest -q tests
	@echo "Pending, from signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# a second photon 0.1, 0.3, 0.6 and 1.0 ns after the reset gate rises, every corner
photon-in-reset: deps
	@mkdir -p build
	@for corner in $(CORNERS); do \
		signoff sim signoff/balqua.toml reset_photon --corner $$corner --at reset_photon=$(RESET_PHOTONS) -j 4 \
			--out build/signoff/photon_in_reset_$$corner > build/photon_in_reset_$$corner.txt 2>&1; \
		test "$$(grep -c 'reset_photon_charge_fc=' build/photon_in_reset_$$corner.txt)" = 4 || \
			{ cat build/photon_in_reset_$$corner.txt; echo "photon-in-reset: runs at $$corner gave no figures"; exit 1; }; \
	done
	@cat $(foreach corner,$(CORNERS),build/photon_in_reset_$(corner).txt) | grep -v '^row'

# the wrong supply order: VK up while VQ is held at 0 V, one photon
supply-order: deps
	$(PYTHON) -m balqua.config build/records --bench supply_order benches/supply_order.spice "python3 -m balqua.post supply_order"
	@for corner in $(CORNERS); do \
		signoff sim build/records/records.toml supply_order --corner $$corner --out build/signoff/supply_order_$$corner \
			| grep '^supply_order' || exit 1; \
	done

# each block's shortest bench, and the pixel bench, once at the crossings outside the locked corners
CROSSINGS := ss_5v5_cold_high ff_4v5_hot_low ff_5v5_cold_high
crossings: deps layout
	@for source in balqua aqc lshift kswitch mono; do \
		$(PYTHON) -m balqua.config build/crossings/$$source --crossings --source signoff/$$source.toml > /dev/null || exit 1; \
	done
	@for run in balqua:sense balqua:holdoff balqua:function balqua:pixel aqc:aqc lshift:lshift kswitch:kswitch mono:mono; do \
		source=$${run%%:*}; bench=$${run#*:}; \
		for corner in $(CROSSINGS); do \
			signoff sim build/crossings/$$source/records.toml $$bench --corner $$corner --samples 0 \
				--out build/signoff/crossings_$${bench}_$$corner | grep "^$$bench " || exit 1; \
		done; \
	done
	@for corner in sf_4v5_cold fs_5v5_hot; do \
		signoff sim build/crossings/balqua/records.toml sense --corner $$corner --samples 0 \
			--out build/signoff/crossings_sense_$$corner | grep '^sense ' || exit 1; \
	done

# the switch's release edge slowed by an extra load on the switch gate in the
# switch bench; the drawn driver sets the fastest edge
SWITCH_LOADS := 0,5f,10f,20f,40f
switch-edge: deps layout
	@for corner in tt ss_hot; do \
		signoff sim signoff/kswitch.toml kswitch --corner $$corner --at switch_load=$(SWITCH_LOADS) -j 2 \
			--out build/signoff/switch_edge_$$corner | grep '^kswitch' || exit 1; \
	done

# each code with its second photon from 0.1 to 40 ns after re-arm, every corner
REARM_OFFSETS := 0.1n,0.5n,1n,2n,5n,10n,20n,40n
rearm-sweep: deps layout
	@for corner in $(CORNERS); do \
		signoff sim signoff/balqua.toml holdoff_rearm --corner $$corner --samples 0 \
			--at code=0,1,2,3,4,5,6,7 --at rearm_offset=$(REARM_OFFSETS) \
			--out build/signoff/rearm_sweep_$$corner > build/rearm_sweep_$$corner.txt 2>&1; \
		test "$$(grep -c 'error_pct=' build/rearm_sweep_$$corner.txt)" = 64 || \
			{ cat build/rearm_sweep_$$corner.txt; echo "rearm-sweep: runs at $$corner gave no figures"; exit 1; }; \
	done
	@cat $(foreach corner,$(CORNERS),build/rearm_sweep_$(corner).txt) | grep -v '^row'

clean:
	rm -rf build

include model/model.mk
include balqua/fit.mk
include records/records.mk
