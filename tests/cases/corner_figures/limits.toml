kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 10

[[spec]]
name = "s21_mismatch"
figure = "sp.s21_db"
min = 10
samples = 3

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 3.5
corners = ["tt"]

[[spec]]
name = "vce"
figure = "op.vce_max_v"
max = 1.4
at = {vdd = 1.98, temp = 85}

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -8
