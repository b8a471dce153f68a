magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal3 >>
rect 0 0 456 456
rect 900 0 1356 456
<< mimcap >>
rect 28 328 428 428
rect 28 128 128 328
rect 328 128 428 328
rect 28 28 428 128
rect 928 328 1328 428
rect 928 128 1028 328
rect 1228 128 1328 328
rect 928 28 1328 128
<< mimcapcontact >>
rect 128 128 328 328
rect 1028 128 1228 328
<< metal4 >>
rect 108 328 348 348
rect 108 128 128 328
rect 328 128 348 328
rect 108 108 348 128
rect 1008 328 1248 348
rect 1008 128 1028 328
rect 1228 128 1248 328
rect 1008 108 1248 128
<< labels >>
rlabel metal3 0 0 28 456 0 BA
rlabel metal4 108 108 128 348 0 TA
rlabel metal3 900 0 928 456 0 BB
rlabel metal4 1008 108 1028 348 0 TB
<< end >>
