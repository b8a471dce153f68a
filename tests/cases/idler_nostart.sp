* an idler deck whose record has no start of its own
.control
set idler_stop = "599.951171875n"
.endc
.end
