# Specification without a k row, for the k row reader
kind = "analog"

[[spec]]
name = "k_mismatch"
figure = "gm.k"
min = 1.50
max = 1.675
samples = 40

[[spec]]
name = "supply"
figure = "gm.idd_ua"
max = 220
