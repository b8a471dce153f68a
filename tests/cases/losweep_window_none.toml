[[spec]]
name = "drive_duty_a"
figure = "conversion.duty_a"
min = 0.15
max = 0.25
