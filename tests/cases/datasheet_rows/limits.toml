# rows for the datasheet tests
kind = "models"

[[spec]]
name = "ripple"
about = "Output ripple"
figure = "converter.ripple_mv"
max = 30
unit = "mV"

[[spec]]
name = "efficiency"
about = "Efficiency"
figure = "converter.efficiency_pct"
min = 40
unit = "%"

[[spec]]
name = "model_agreement"
about = "Model ripple against the transistors"
figure = "model.ripple_error_pct"
max = 20
unit = "%"
corners = ["tt_27C_1v80"]
