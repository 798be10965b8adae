# rows of a made-up configuration for the results-table tests
[[spec]]
name = "charge"
figure = "pixel.charge_fc"
max = 550
unit = "fC"
about = "Charge per detection"

[[spec]]
name = "lag"
figure = "pixel.switch_lag_ns"
min = 0.2
unit = "ns"
about = "Switch lag"

[[spec]]
name = "ratio"
figure = "pixel.charge_ratio"
max = 0.85
stretch = true
about = "Charge ratio"

[[spec]]
name = "model_charge"
figure = "model.charge_error_pct"
max = 15
unit = "%"
about = "Model charge error"
