[[spec]]
name = "drive_settle"
figure = "conversion.settle_mv"
max = 3
unit = "mV"
