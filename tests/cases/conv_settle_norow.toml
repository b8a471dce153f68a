[[spec]]
name = "drive_duty_a"
figure = "conversion.duty_a"
max = 0.25
