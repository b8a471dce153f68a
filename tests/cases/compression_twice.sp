* compression steps given twice
.control
foreach dbm -30 -10 0
end
foreach dbm -30 -5 0
end
.endc
