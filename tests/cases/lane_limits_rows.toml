kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {rfac = 1.0, cfac = 1.0, cwire = 0.30e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = {rfac = 1.15, cfac = 1.10, cwire = 0.30e-15}

[[spec]]
name = "prbs"
figure = "lane.prbs_errors"
max = 0

[[spec]]
name = "prbs_bits_tt"
figure = "lane.prbs_bits"
min = 635
corners = ["tt"]

[[spec]]
name = "eye_v"
figure = "lane.eye_v_mv"
min = 50
corners = ["ss"]

[[spec]]
name = "model_margin"
figure = "blocks.model_hmargin_ui"
min = 0.3

[[spec]]
name = "model_agreement"
figure = "lane.model_eye_err_pct"
max = 20
