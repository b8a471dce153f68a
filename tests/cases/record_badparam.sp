* record file with a tone in unknown units

.param f_lo=200mhz

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.95n"
.endc
