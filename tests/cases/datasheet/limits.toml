kind = "models"

[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 10
unit = "dB"
about = "lowest S21 over 57 to 64 GHz, transistors"

[[spec]]
name = "bias_error"
figure = "cal.ic_error_pct"
max = 5
unit = "%"
about = "first-stage current error after calibration"
