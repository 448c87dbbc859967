# A small sign-off configuration for the results table's tests

[[bench]]
name = "cp"

[[bench]]
name = "vco"

[[bench]]
name = "loop"

[[spec]]
name = "pump_offset"
figure = "cp.phase_offset_ps"
max = 8
unit = "ps"

[[spec]]
name = "band_drift"
figure = "vco.drift_margin_pct"
min = 0
unit = "%"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]

[[spec]]
name = "logic_route"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
