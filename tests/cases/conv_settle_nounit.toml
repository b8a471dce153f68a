[[spec]]
name = "drive_settle"
figure = "conversion.settle_mv"
max = 2
