include = "tests/cases/characteristics/limits.toml"

[[spec]]
name = "gain_margin"
about = "Gain margin of the follower's loop, 10 kOhm || 10 pF load"
figure = "loopgain.gm_db"
min = 6
unit = "dB"

[[spec]]
name = "gain_margin_cload"
about = "Least gain margin, 10 kOhm with no load capacitance and with 22 pF"
figure = "loopgain.gm_db"
min = 6
unit = "dB"
at = {cload = ["0p", "22p"]}
