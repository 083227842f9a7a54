kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "phase_margin"
about = "Phase margin, 10 kOhm || 10 pF load"
figure = "loopgain.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "offset_trimmed"
about = "Offset magnitude after trim, each mismatch sample"
figure = "offset.trimmed_uv"
max = 600
unit = "uV"
samples = 3

[[spec]]
name = "supply_current"
about = "Supply current while regulating, typical"
figure = "calibration.idd_ma"
max = 2.0
unit = "mA"
corners = ["tt"]

[[spec]]
name = "model_agreement"
about = "Model unity-gain bandwidth against the extracted core"
figure = "model.ugb_error_pct"
max = 15
unit = "%"

[[spec]]
name = "logic_bench"
about = "Self-checking calibration bench on the model, failures"
figure = "logic.failures"
max = 0

[[spec]]
name = "settling"
about = "Follower settling to 0.1% after a 0.25 to 0.35 V step"
figure = "step.settle_ns"
max = 200
unit = "ns"
stretch = true
