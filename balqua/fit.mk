# Model fit at tt: block runs, the fit and the model against the transistor pixel

.PHONY: model-fit

model-fit: deps layout
	signoff sim signoff/balqua.toml model --corner tt --samples 0 --out build/signoff/model_fit_tt
	@echo "parameters: build/signoff/model_fit_tt/spec/model/tt/params.json"
