* record file whose span is 3999.2 steps

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.96n"
.endc
