[[spec]]
name = "drive_settle"
figure = "conversion.settle_mv"
min = 0
unit = "mV"
