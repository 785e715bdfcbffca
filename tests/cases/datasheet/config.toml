kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[cell]]
name = "td_switches"
layout = "build/layout/td_switches.gds"

[[bench]]
name = "hi"
deck = "benches/hi.sp"

[[bench]]
name = "gap"
deck = "benches/gap.sp"

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[spec]]
name = "vout_hi"
about = "Output at 1 mA"
figure = "hi.vout_v"
min = 1.90
unit = "V"
at = {vdd = 1.08}

[[spec]]
name = "ripple_hi"
about = "Ripple at 1 mA"
figure = "hi.ripple_mv"
max = 50
unit = "mV"
at = {vdd = [1.08, 1.32]}

[[spec]]
name = "gap"
about = "Gap, mean less three sigma"
figure = "gap.gap_ns"
min = 0.5
unit = "ns"
samples = 30
statistic = "3sigma"

[[spec]]
name = "iq_idle"
about = "No-load input current"
figure = "idle.iin_ua"
max = 100
unit = "uA"
corners = ["tt"]
reason = "a typical-corner figure by definition"

[[spec]]
name = "model_agreement"
about = "Model against transistors"
figure = "model.err_mv"
max = 30
unit = "mV"

[[spec]]
name = "eff_typical"
about = "Efficiency at typical"
figure = "hi.eff_pct"
min = 75
unit = "%"
corners = ["tt"]
reason = "a typical-corner figure by definition"
stretch = true
