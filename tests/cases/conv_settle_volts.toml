[[spec]]
name = "drive_settle"
figure = "conversion.settle_mv"
max = 0.002
unit = "V"
