* record file with an element line

V1 a 0 1
.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.95n"
.endc
