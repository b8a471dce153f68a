* record file with an unquoted step, which ngspice would round to six digits

.control
set record_step = 50p
set record_start = "200n"
set record_stop = "399.95n"
.endc
