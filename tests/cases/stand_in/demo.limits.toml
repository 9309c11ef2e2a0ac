kind = "models"

[[spec]]
name = "alpha"
figure = "b.x"
max = 1
about = "first row | with a bar"

[[spec]]
name = "beta"
figure = "b.y"
max = 1
about = "second row"
