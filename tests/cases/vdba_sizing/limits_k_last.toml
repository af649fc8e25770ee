# Specification whose k row is its last block, for the k row reader
kind = "analog"

[[spec]]
name = "k_mismatch"
figure = "gm.k"
min = 1.40
max = 1.80

[[spec]]
name = "k"
figure = "gm.k"
min = 1.52
max = 1.66
