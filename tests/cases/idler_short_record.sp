* an idler deck whose record is shorter than the shared one
.control
set idler_start = "400n"
set idler_stop = "500n"
.endc
.end
