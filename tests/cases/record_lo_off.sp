* record file whose LO of 201 MHz is not a whole number of periods in its record

.param f_lo=201meg f_rf2x=410meg f_rf1x=215meg

.control
set record_step = "50p"
set record_start = "200n"
set record_stop = "399.95n"
.endc
