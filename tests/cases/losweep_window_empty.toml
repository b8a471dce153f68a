[[spec]]
name = "drive_duty_a"
figure = "conversion.duty_a"
min = 0.25
max = 0.15

[[spec]]
name = "drive_duty_b"
figure = "conversion.duty_b"
min = 0.25
max = 0.15
