* compression steps with a unit on one
.control
foreach dbm -30 -5dbm 0
end
.endc
