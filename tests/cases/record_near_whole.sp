* record file whose span is 2e-7 steps past a whole number, within rounding

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.95000001n"
.endc
