# stand-in test: locked part
kind = "models"

[[spec]]
name = "first_row"
about = "First row, met"
figure = "a.x"
max = 1

[[spec]]
name = "stopped_row"
about = "Row whose records stop the judge"
figure = "a.y"
max = 1
out_of_reach = ["a sentence"]

[[spec]]
name = "late_row"
about = "Row after the stop"
figure = "a.z"
min = 25
max = 64
