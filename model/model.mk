# Model testbench in Icarus, included from the Makefile

MODEL_BUILD := build/model

.PHONY: model-tb

# prints only the failures and unknowns figures, and fails when either is missing
model-tb:
	@mkdir -p $(MODEL_BUILD)
	@rm -f $(MODEL_BUILD)/balqua_pixel_tb.vvp $(MODEL_BUILD)/balqua_pixel_tb.log
	@iverilog -g2012 -o $(MODEL_BUILD)/balqua_pixel_tb.vvp model/balqua_pixel.sv model/balqua_pixel_tb.sv
	@vvp -n $(MODEL_BUILD)/balqua_pixel_tb.vvp > $(MODEL_BUILD)/balqua_pixel_tb.log
	@grep -E '^(failures|unknowns) = [0-9]+$$' $(MODEL_BUILD)/balqua_pixel_tb.log > $(MODEL_BUILD)/figures.txt || true
	@test "$$(grep -c '^failures = ' $(MODEL_BUILD)/figures.txt)" = 1 && \
		test "$$(grep -c '^unknowns = ' $(MODEL_BUILD)/figures.txt)" = 1 || \
		{ tail -n 20 $(MODEL_BUILD)/balqua_pixel_tb.log >&2; echo "model-tb: the bench printed no figures" >&2; exit 1; }
	@cat $(MODEL_BUILD)/figures.txt
