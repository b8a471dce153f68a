* record file whose control block is never closed

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.95n"
