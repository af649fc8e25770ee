# Specification whose k row has a garbled max, for the k row reader
kind = "analog"

[[spec]]
name = "k"
figure = "gm.k"
min = 1.50
max = 1.6x75

[[spec]]
name = "supply"
figure = "gm.idd_ua"
max = 220
