* record file that sets its step twice

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.95n"
set record_step = "25p"
.endc
