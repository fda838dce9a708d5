include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "trip_vcm"
figure = "trip.trip_mv"
min = 30
max = 80
corners = ["ss_cold"]
