kind = "models"

[[spec]]
name = "delay"
figure = "comparator.decision_ns"
max = 10
unit = "ns"

[[spec]]
name = "margin"
figure = "gm_cm_loop.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "power"
figure = "modulator_dc.power_uw"
max = 200
unit = "uW"
corners = ["tt"]
reason = "typical only"
