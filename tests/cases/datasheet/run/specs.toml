[[spec]]
name = "trip_typical"
figure = "trip.trip_mv"
min = 40
max = 60
corners = ["tt"]

[[spec]]
name = "trip_corners"
figure = "trip.trip_mv"
min = 30
max = 80

[[spec]]
name = "power_typical"
figure = "response.power_uw"
max = 1.6
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.trip_error_db"
max = 1
