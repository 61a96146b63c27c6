# two corners and three rows for tests/test_datasheet.py
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 10
unit = "dB"
about = "S21, 3.1 to 10.6 GHz"

[[spec]]
name = "model_agreement"
figure = "model.s21_error_db"
max = 1
unit = "dB"
about = "model against the transistors, S21 at 6.85 GHz"
corners = ["tt"]

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
about = "two-tone IIP3 at 6.85 GHz, model"
stretch = true
