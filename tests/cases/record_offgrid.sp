* record file whose 2x tone lies 2 MHz off the standard one

.param f_lo=200meg f_rf2x=412meg f_rf1x=215meg

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.95n"
.endc
