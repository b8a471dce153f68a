* record file without its stop

.control
set record_step = "50p"
set record_start = "200n"
.endc
