include = "demo.limits.toml"

[[spec]]
name = "gamma"
figure = "b.z"
max = 1
about = "third row"

[[spec]]
name = "delta"
figure = "b.w"
max = 1
stretch = true

[[spec]]
name = "epsilon"
figure = "b.v"
max = 1

[[fault]]
name = "f1"
patch = "f1.patch"
fails = "spec:gamma"
