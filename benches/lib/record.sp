* coherent record and tones of the mixer testbenches

* Tones. The source amplitudes stay literal in the decks, because ngspice reads 0.4472 from a
* .param one bit lower than from a source line, and that moves the time steps enough to shift the
* 100 dB floors of the figures.
.param f_lo=200meg f_rf2x=410meg f_rf1x=215meg

* The record starts once the squarers' self-bias loop has settled, which
* the row drive_settle holds at every corner. Keep the values quoted, because ngspice rounds an
* unquoted or computed value to six digits and the record is then no longer coherent.
.control
set record_step = "48.828125p"
set record_start = "200n"
set record_stop = "399.951171875n"
.endc
