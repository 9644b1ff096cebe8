kind = "models"

[[spec]]
name = "gain"
figure = "sparam.s21_db"
min = 10
unit = "dB"
about = "S21 at 60 GHz"

[[spec]]
name = "power_spread"
figure = "power.dc_power_mw"
max = 90
unit = "mW"
about = "mean plus three sigma of the DC power"
samples = 4
statistic = "3sigma"
