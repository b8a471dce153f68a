* record file without the 1x tone

.param f_lo=200meg f_rf2x=410meg

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.95n"
.endc
