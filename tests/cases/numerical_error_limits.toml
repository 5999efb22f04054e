# Rows for the numerical-error tests
[[spec]]
name = "alpha"
figure = "alpha.alpha"
min = 0.9

[[spec]]
name = "alpha_stretch"
figure = "alpha.alpha"
min = 1.2
corners = ["tt"]
stretch = true
