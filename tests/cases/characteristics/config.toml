include = "tests/cases/characteristics/limits.toml"

[[spec]]
name = "gain_margin"
about = "Gain margin of the follower's loop, 10 kOhm || 10 pF load"
figure = "loopgain.gm_db"
min = 6
unit = "dB"
