* record file whose span is 2e-6 steps past a whole number

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.9500001n"
.endc
