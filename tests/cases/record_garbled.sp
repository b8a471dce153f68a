* record file with a step of two decimal points

.control
set record_step = "50.0.5p"
set record_start = "200n"
set record_stop = "399.95n"
.endc
