# limits of the results table test
[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[spec]]
name = "swing"
figure = "swing.swing_v"
min = 1.1
unit = "V"

[[spec]]
name = "dark_offset"
figure = "cal.residual_mv"
min = -2
max = 2
unit = "mV"
corners = ["tt"]
samples = 2

[[spec]]
name = "model_agreement"
figure = "model.agreement_pct"
max = 1
unit = "%"

[[spec]]
name = "inl"
figure = "model.inl_pct"
max = 0.1
unit = "%"
stretch = true
