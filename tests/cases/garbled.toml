[operating]
vcm = 0.3

[input_pair
w = 4.0
l = "0.25
ng = 4
