Design review
=============

Each row below is a failing case found in the architecture of the library and the mixer, first by a design review before any design work (R1 to R8) and then by a second reading of the architecture against the specification (S1 to S5). R1 to R8 were worked with small ngspice runs on the kit's models or with arithmetic, and S1 to S5 were found by reading alone. Each case led to a fix of the architecture, and no limit of the specification was eased. The last column names the test or run that covers the case, or says that none exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Inverter chains drive each switch gate with a 50 % square wave, so one switch is always on and the pair's conductance has almost no 2fLO term. The loss was 39 to 63 dB at tt, ss and ff, against a limit of 15 dB.
     - high
     - The LO buffer makes one narrow pulse per LO period in each of two mirror-image paths, 15 to 25 % duty at every corner, the two pulses half a period apart and not overlapping. The LO input is differential (``LOP``, ``LON``).
     - ``make analysis`` (``doc/results/analysis.md``) sweeps the duty of ideal pulses. At tt the device deck reads 51.99 to 59.42 dB at 50 % duty and 9.7 to 10.0 dB at 15 %. The LO buffer and the ``conversion`` testbench, which prints each gate's duty, are not built yet (``brief:study:lo_sweep``, ``brief:study:benches`` in ``signoff/pending``).
   * - R2
     - At ss, 1.1 V and 85 C a pair of 30 um switches stays at 17 to 19 dB even with ideal pulses, because its on-resistance is hundreds of ohms against the 50 ohm source.
     - high
     - The switch width is set by the study at ``ss_1v10``, expected at 150 to 300 um a switch. A narrow pulse through the coupling cap lifts the gate above the rail. The library's ``cuapair_swpair_w120`` (120 um a switch) is the study's first size; its on-resistance, wiring resistance included, is 18.8 ohm at ``ss_1v10`` in ``signoff run signoff/primitives.toml``.
     - ``make analysis`` at ``ss_1v10`` with ideal pulses and a 0.917 V swing (the 1.1 V supply through a coupling cap of five gate capacitances): the analysis predicts 10.29 dB at best at 120 um and 9.99 dB at 480 um a switch (duty 0.1, bias 0.25 V), and the device deck reads 9.35 dB at that point. The ``swpair`` bench of ``signoff/primitives.toml`` holds the on-resistance rows. The width for the block waits for the LO buffer and the coupling caps (``brief:study:lo_sweep``).
   * - R3
     - ``linearize`` over 100 to 300 ns with a 48.828125 ps step keeps 4097 points, ngspice pads the record to 8192 points and applies a Hann window. The bins move, and the 10 MHz product leaks into the 15 MHz bin, so ``rej1x_db`` reads about 6 dB whatever the circuit does. A single-tone test would not show it.
     - high
     - Stop at start plus 4095 steps (299.951171875 ns) and stop with an error unless the record holds 4096 points at a uniform step. The decks write the linearised record with ``wrdata``, and ``benches/lib/spectrum.tcl`` takes the bins by a DFT over exactly those points, with no window and no padding. ngspice's ``fft`` is not used, because a control script shared with ``source`` replaces the current circuit and so cannot serve inside a sweep.
     - ``spectrum-two-tones`` (40.0 dB within 0.05 dB), ``spectrum-amplitude`` (10 mV reads 10 mV), ``spectrum-4097`` and ``spectrum-raw`` (a record that was not linearised) in ``make test``, each on a record made by ngspice as the decks make it.
   * - R4
     - The 1x rejection row takes mean - 3 sigma of a dB figure. Under random mismatch that figure has a sigma near 10 dB at any size, so with 30 um switches and ideal drive the statistic was 26 dB at tt and 15 to 23 dB at ss, although every sample was above 34 dB.
     - high
     - Budget a mean of at least 57 dB at every corner from switch area and overdrive, a skew sigma of at most 5 ps between the pulse paths, and matched coupling caps. The statistic stays as specified.
     - The conversion testbench ``benches/conversion.sp``, 40 samples at each of the five corners in ``signoff run signoff/shm2x.toml``: on the schematic of the block, mean - 3 sigma is 34.3 dB at worst (``ss_1v10``), with means of 55 to 60 dB. The row waits for the layout (``shm2x:spec:rej1x``).
   * - R5
     - The planted ``pair_off_centroid`` pattern ``AABB/BBAA`` is itself common-centroid, so the centroid check would pass it. The example dict had 4 letters of each device for 8 fingers.
     - high
     - The fault plants the ``ABBA/BABA`` form, whose centroids sit half a finger pitch apart. The example pattern is ``ABBAABBA/BAABBAAB``.
     - ``params-example`` and ``generate-example`` in ``make test`` accept the example dict and draw it. ``centroid-aabb`` passes ``AABB/BBAA`` and ``centroid-abba-baba`` fails ``ABBA/BABA`` with a 0.25 um offset. The planted fault ``pair_off_centroid`` is caught by ``make check`` in ``signoff run signoff/primitives.toml``.
   * - R6
     - A generator that writes straight into the committed ``views/`` makes ``[[rebuilt]]`` compare each view with itself, so it can never fail.
     - high
     - The generator writes only into ``build/views/``. ``make views`` copies into ``views/``, and ``[[rebuilt]]`` compares the two.
     - Fault ``stale_view`` (one finger width changed in a committed view) is caught by ``rebuilt`` in ``signoff run signoff/primitives.toml``.
   * - R7
     - A 20 % wider switch leaves the LO leakage 58 to 75 dB below the LO drive against a 30 dB limit, because the IF hold cap shunts the unbalanced gate coupling, and 1x rejection stays above 25 dB at most corners. Neither row can be made to fail without weakening the design.
     - medium
     - Both fault entries stay, run only with ``--release``, and their misses are listed as ``brief:fault:`` rows with the measured margins.
     - None yet; the patch is not written (``brief:fault:wide_switch_iso``, ``brief:fault:wide_switch_rej``).
   * - R8
     - One conversion run costs 6.4 to 7 s, 6 s of it reading the model library, or 9 s of CPU when runs share cores. The 610 conversion runs first planned need 37 to 49 min on 2 cores, before DRC, LVS and builds, past the 60 min limit of CI.
     - high
     - Budget 9 s a run, make the two widened-switch faults release-only and keep sweeps inside one run.
     - A whole ``.ci/run`` on a clean clone with an empty ``HOME``, its processes held to 2 CPUs (``taskset -c 0,1``), took 1577 s at commit 24376b5 with the primitives, the unit tests and the mixer's conversion testbench: 247 conversion runs (seven plain, 240 with mismatch, at a reltol of 3e-5) took 1442 s of it, about 11.7 s of CPU a run, and the planted faults 91 s. That is within the project's budget of 30 minutes, with 3.7 minutes left for the compression and idler testbenches.
   * - S1
     - The fallback gate-bias trim for 1x rejection exists only in the testbench. The bench would search the best offset for each sample at each corner and the row would pass, while the block has no trim element, port or stored code, so a part would show the untrimmed figure.
     - high
     - No bench search. If sizing alone misses the row, the trim is built into the block with finite steps, a control port and a written calibration, and one code per sample must hold across supply and temperature.
     - No trim is built: the block meets the row by sizing alone, 34.3 dB at worst in the conversion testbench with one run a sample and nothing searched (``signoff run signoff/shm2x.toml``).
   * - S2
     - The centroid check groups devices by gate net only. A 1:1 mirror drawn ``RROO`` puts all four fingers on the one gate net ``DREF``, leaves one group and passes, and matched caps have no gate at all.
     - high
     - Group transistors by gate net together with their unordered drain and source nets, and capacitors by plate nets. A matched primitive that yields fewer than two groups fails. Off-centroid mirror and MIM cases join the check's tests.
     - The centroid check groups this way. ``centroid-mirror-rroo`` and ``centroid-mim-aabb`` fail, ``centroid-mirror-roor`` and ``centroid-mim-abba`` pass, and ``centroid-one-group`` fails, all in ``make test``. The mirror and MIM array themselves are not built yet (``brief:cell:mirror``, ``brief:cell:mimarray``).
   * - S3
     - With a 3 pF coupling cap, a 0.6 pF gate and a 100 kohm bias resistor, the bias time constant is 360 ns. After 100 ns of settling the gate still sits about 0.1 V high, so the loss reads low at ``ss_1v10``.
     - high
     - Settle for at least five of the slowest bias time constants, or start from the settled bias. The conversion testbench fails when the mean voltage of either switch gate differs by more than 2 mV between the two halves of its window.
     - The conversion testbench ``benches/conversion.sp`` records from 200 ns, after five time constants of the slowest bias loop in the block (the squarers' self-bias, about 35 ns at ``ss_1v10``). Its row ``drive_settle`` holds each gate's mean within 2 mV between the record's halves, 0.083 mV at worst in ``signoff run signoff/shm2x.toml``. On a record past 2 mV it prints its settling alone and withholds every other figure. The planted fault ``slow_gate_bias`` (both gate resistors ten times their value, a time constant of about 75 ns) fails that row in the same run, and ``conversion-settle-past`` and ``conversion-settle-under`` in ``make test`` hold the 2 mV edge.
   * - S4
     - The ring check started its fill only from gates, so a ring cell, or a ringed MIM array, with one segment deleted had no start point and passed.
     - high
     - A cell with no device is flooded from the middle of its bounding box, and a cell with taps and no start point fails.
     - ``ring-cell-gap-tap`` (a ring cell with no device and its top tap segment removed fails) and ``ring-cell-clean`` (the same cell closed passes) in ``make test``. The planted fault ``ring_gap`` removes the top segment of every ring, the three ring cells included, and is caught by ``make check`` in ``signoff run signoff/primitives.toml``.
   * - S5
     - ``LOP`` and ``LON`` had no stated DC level. A ground-referenced 50 ohm source peaks at 0.45 V, below a CMOS threshold at ss, so no pulses are made.
     - high
     - The LO ports are ground-referenced. The LO buffer AC-couples and self-biases its inputs, and the testbenches drive it from sources at 0 V DC.
     - ``benches/conversion.sp`` and ``benches/lodrive.sp`` drive ``LOP`` and ``LON`` from 50 ohm sources at 0 V DC. The buffer's phase networks take the LO directly and each squarer is AC-coupled and biased at its own trip point. At ``ss_1v10`` both gates pulse with a duty of 0.224 in the conversion testbench (``signoff run signoff/shm2x.toml``).

Review of the primitives
------------------------

The built switch pair, rings, layout checks and conductance analysis were later tried as a new user would, probed with a random draw of 48 layout faults (seed 20261222), and read as a circuit designer would. The cases below did not hold, and each was mended at its cause with a test that failed before the mend.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - A gap of 0.1 to 0.8 um cut in a ring's met1 alone, with the tap and li strap whole, passed the ring check on every ring and both switch pairs (6 of the 48 faults), because the check flooded only the tap and its li strap.
     - high
     - The ring check floods the met1 rectangles over each tap as a third wall. A tap with no met1 over it fails.
     - ``ring-gap-met1`` (a met1 gap of one grid step), ``ring-no-met1`` and the six ``ring-met1-*`` cases, each a built cell's flat layout with the drawn fault's box removed from its met1, all fail in ``make test``. The six passed the ring check as it was before the mend.
   * - P2
     - With ``PDK_ROOT`` on an empty folder, Magic ran its ``minimum`` tech and the generator wrote each ring as a layout with no shapes, with its views, and reported success. Later builds kept those files, because they were newer than their dicts.
     - medium
     - The generator and ``checks/flatten.tcl`` stop, naming ``PDK_ROOT`` and the missing magicrc, when Magic has not loaded sky130A. The generator removes the cell's old views first. Every cell depends on the kit's magicrc in the Makefile, so a missing kit remakes, and fails, every cell.
     - ``generate-pdk-empty``, ``generate-pdk-absent``, ``generate-pdk-garbled``, ``generate-pdk-stale`` and ``flatten-no-tech`` in ``make test``.
   * - P3
     - A new dict in ``params/`` was built and checked, but ``signoff`` judges only the cells its configuration lists, so the cell reached SIGNOFF PASS without DRC or LVS.
     - high
     - ``make listed`` (part of ``make test`` and ``make``) fails, naming the cell, on a dict that no configuration lists or a listed cell with no dict. The Makefile's ``CONFIGS`` is every ``signoff/*.toml`` but the limits files, and ``.ci/run`` takes its list from ``make configs``.
     - ``listed-*`` in ``make test``, among them ``listed-command`` on a scratch copy with one dict more than its configuration lists.
   * - P4
     - The on-resistance match rows ran their mismatch samples at tt only, on the reason that the extremes move A and B together. Mismatch grows as the overdrive falls, so the slow corner is the one to judge.
     - medium
     - Both rows run 20 samples at tt, ``ss_1v10`` and ``ff_1v32``. At ``ss_1v10`` the mean + 3 sigma figures are 2.50 % and 0.63 %, against 1.81 % and 0.42 % at tt, and the limits of 5 % and 1 % hold. CI takes about 3 s more.
     - ``signoff run signoff/primitives.toml``.
   * - P5
     - The generated analysis report carried fixed sentences that its run did not compute, gave the 1.1 V corner a 1.2 V swing, had its best bias at the lowest bias searched, and put the 50 % duty misses down to device capacitance without a run.
     - medium
     - Every sentence of the report is formatted from the run's figures, and the conclusions are in the hand-written ``doc/conductance.md``. The swing follows the corner's supply, the search reaches 0 V of bias and duty 0.05, and two probe decks (behavioural switches on the analysis' own g(VGS) table, and the devices with every time stretched 1000 times) split the difference. The 50 % duty misses come from the analysis' cut at 24 sidebands, not from device charge.
     - ``make analysis``, and the ``summary-*`` tests of the report's statements in ``make test``.

Review of the LO buffer change
------------------------------

The mixer's part of the architecture was changed after transistor-level sketches of pulse generators, and the change was read again against the specification. Its five cases bear on the conversion testbench, which now carries the drive rows too, so that each mismatch sample is simulated once.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - A quadrature generator whose squarers are high about 53 % of the period gives a duty of 0.26 to 0.31, outside the 15 to 25 % window, where ideal pulses lose 14 to 15.5 dB at tt.
     - high
     - The built buffer sets the duty by the lag difference of two all-pass RC networks (118 degrees unloaded, about 99 degrees at the squarer inputs), centred by simulation over the corners and crossings. The gate duty is a row of the drive testbench, which also runs at the two crossings where the duty is at its ends.
     - ``drive_duty_a`` and ``drive_duty_b`` of the conversion testbench in ``signoff run signoff/shm2x.toml``: 0.199 to 0.233 over the five corners, 0.155 at ``ss_cold_1v10`` and 0.253 at ``ff_hot_1v32``, a miss that stands in ``signoff/pending``. The conversion loss at that duty is 10.7 to 11.4 dB at the five corners (``cl_ssb``).
   * - L2
     - At ff and 1.32 V a buffer of about 1.4 mA, the gate drive and the replica reach 1.5 to 1.6 mA.
     - high
     - The current is held as a sum at ff_1v32, with the buffer under about 1.1 mA.
     - ``idd`` of the conversion testbench in ``signoff run signoff/shm2x.toml``: 0.45 to 0.76 mA at the five corners and 1.42 mA at ``ff_hot_1v32``. A split copy of the schematic at ff_1v32 puts 0.357 mA in the squarers, 0.298 mA in the NANDs and drivers (the gate drive, about 0.09 mA, included) and 0.091 mA in the replica and gate bias (``doc/shm2x.md``). The drive testbench's own current row was dropped, because ``idd`` holds the same figure to the same limit.
   * - L3
     - A budget of 2 ps for both skew and width difference asked for about 2.7 mA of buffer, although skew and width difference add in quadrature and spread the rejection statistic less than skew alone.
     - high
     - Budget a skew sigma of 3 ps and a width-difference sigma of 6 ps, and let the conversion testbench judge the rejection row itself.
     - ``drive_skew`` and ``drive_width`` of the conversion testbench, 40 samples at each corner in ``signoff run signoff/shm2x.toml``: 2.53 ps and 5.48 ps at worst over the five corners, and 3.72 ps and 8.32 ps at the crossing ``ss_cold_1v10``, a miss that stands in ``signoff/pending``. The row itself, ``rej1x`` from the same samples, is 34.3 dB at worst. ``analysis/rejection_study.tcl`` sets each sample's rejection against what its skew and width predict.
   * - L4
     - One trim code for all samples cannot shrink a random spread, and a code a sample needs a search, which is not allowed in the testbench.
     - medium
     - A trim, if built, is calibrated inside each run at 1.2 V and 27 C with the run's own process and mismatch, and the code is held while the run moves to the corner's supply and temperature.
     - No trim is built, because ``rej1x`` is met without one (34.3 dB at worst in the conversion testbench); the case applies only if a trim is added.
   * - L5
     - The RC-CR resistors set the edges too. A relative RC error e moves an edge by about e / (2 w), so a 1 kohm res_high_po 2 um wide (0.8 % sigma) costs 3.1 ps an edge.
     - medium
     - The phase-network resistors are strips 5.73 um wide and 35 to 54 um long (about 0.12 % sigma). In a sketch at ``ss_1v10`` with mismatch on only in the networks, they gave 0.6 ps of skew and 1.3 ps of width sigma (16 samples), against 3.2 and 6.8 ps with narrow resistors.
     - The sigma rows and ``rej1x`` of the conversion testbench run with the mismatch of every resistor and cap on, as the kit models it.

Review of the LO buffer design
------------------------------

The buffer was read once as first drawn, with resistor-loaded nfet comparators in front of the squarers, by a reader who had only the specification and the schematic, and worked by arithmetic (D1 to D7). The design was then changed, mostly by simulation, and the changed design was read again in the same way (E1 to E4). Each finding was then run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - Each squarer's trip point sits 64 to 129 mV under VDD/2, because its nfet is much stronger than its pfet, and the self-bias leaves each square wave at 44 to 47 % duty. By arithmetic the pulses would fall to 11 to 15 % duty.
     - high
     - The first schematic met the duty rows at all five corners in simulation, so the arithmetic overstated the loss. A squarer duty error common to I and IB narrows A and B alike and gives no skew, and the network ratio was set on simulated duty.
     - ``drive_duty_a`` and ``drive_duty_b`` in ``signoff run signoff/shm2x.toml``, on both the first and the built schematic.
   * - D2
     - The comparator pairs (about 2.4 to 3.1 ps of skew between them), the four squarers (3.0 ps) and the NAND and driver pfets (1.9 to 4 ps) sum to 4.3 to 5.9 ps of skew sigma and 8.6 to 11.8 ps of width sigma.
     - high
     - Confirmed by simulation: the first schematic read 5.76 ps and 12.5 ps at ``ss_1v10``. The comparators were removed, the squarers were made larger (48/0.35 and 96/0.7) and fed straight from the phase networks, and the network resistors were made wide.
     - ``drive_skew`` and ``drive_width``: 2.53 ps and 5.48 ps at worst over the five corners on the built schematic (see E2 for the slow and cold crossing).
   * - D3
     - The comparator tail sat in triode at every corner, with 0.17 to 0.21 V across it.
     - medium
     - The comparators were removed.
     - None needed.
   * - D4
     - The Q network's 12.4 kohm resistor has about 65 fF to substrate and drove the comparator's input capacitance, so Q reached only 0.63 to 0.89 of I's amplitude.
     - medium
     - The Q network now has 2.80 kohm and 1 pF, under a quarter of the impedance, and drives a squarer through a 2 pF cap.
     - The duty rows, which move with the lag of Q, in ``signoff run signoff/shm2x.toml``.
   * - D5
     - The resistor lengths left out the head resistance of res_high_po, so the 2 kohm gate resistor was 3.11 kohm and the network ratio 13.4 instead of 15.
     - low
     - Each resistor's value is now taken from a DC simulation of its geometry at tt, and the schematic's comments give those values.
     - The drive rows run on the drawn geometries.
   * - D6
     - Resistor widths of 1 and 4 um are not among the kit's res_high_po widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and MIM caps over 30 um a side cannot be one kit cell, so LVS with sizes would fail.
     - low
     - The resistors now use 0.35, 1.41 and 5.73 um. The MIM caps stay single devices in the schematic until the ``mimarray`` primitive exists; the schematic will then repeat the unit.
     - None yet (``brief:cell:mimarray``, ``brief:cell:shm2x``).
   * - D7
     - The testbench claimed every bias time constant was under 20 ns, while the LO coupling caps and their common-mode bias had 115 to 150 ns.
     - low
     - The LO coupling caps and their bias divider were removed. The squarers' self-bias loop, at about 35 ns now the slowest, sets the record's start at 200 ns, and the testbench says so.
     - ``drive_settle`` in ``signoff run signoff/shm2x.toml``.
   * - E1
     - The squarers' input capacitance loads the phase networks, so the lag at the squarer inputs is about 96 degrees, not 121, and no longer stationary in RC. With the squarers high only 42 to 45 % of the period, the duty margin is thin, and by arithmetic a weak LO (-6 dBm) takes the duty to 14 to 16 % at the 1.32 V corners.
     - high
     - Confirmed in part: the lag at the squarer inputs is 99 degrees at tt by simulation, and the schematic's comment now says so. The duty was centred by simulation over the corners and crossings (Q network 2.80 kohm). At -6 dBm the duty stays at 0.20 to 0.23 at the five corners (single runs outside CI, ``doc/shm2x.md``).
     - ``drive_duty_a`` and ``drive_duty_b`` at seven corners in ``signoff run signoff/shm2x.toml``.
   * - E2
     - At ss, -40 C and 1.1 V the squarer pfets are starved, their outputs rise late, and by arithmetic the pulses fall to 8 to 13 % duty with a skew sigma near 10 ps.
     - high
     - Confirmed in part by simulation: the duty there is 0.155 (low passives), inside the window, but the mismatch figures miss, 3.72 ps of skew sigma and 8.32 ps of width-difference sigma. A faster squarer pfet mends it but draws 1.78 mA at ff, 85 C and 1.32 V. The case is kept as the corner ``ss_cold_1v10`` of the sigma rows and stands in ``signoff/pending``.
     - ``drive_skew`` and ``drive_width`` at ``ss_cold_1v10`` in ``signoff run signoff/shm2x.toml``.
   * - E3
     - The squarers idle at their trip points, so the current rises as the LO falls, and with no LO it passes 1.5 mA.
     - medium
     - Confirmed by simulation: with no LO the block draws 0.59 mA at tt, 1.10 mA at ss_1v32 and ff_1v32, and 2.73 mA at ff, 85 C and 1.32 V; at -6 dBm at most 0.98 mA. No fix in the block, because the specification holds the current with the LO at 0 dBm and a current-limited squarer would cost the width budget. ``doc/shm2x.md`` tells the user to gate the block when the LO is off.
     - Single runs outside CI (``doc/shm2x.md``).
   * - E4
     - The testbench gave the squarers' self-bias as 75 ns, while its RC is about 95 ns at the high-resistance corner.
     - low
     - The loop settles faster than its RC: at ``ss_1v10`` a squarer's mean input is within 0.1 mV of its final value after 150 ns, about 35 ns of time constant. The testbench and ``doc/shm2x.md`` give that figure, and the record starts at 200 ns.
     - ``drive_settle`` and the planted fault ``slow_gate_bias`` in ``signoff run signoff/shm2x.toml``.

Review of the conversion testbench
----------------------------------

The conversion testbench and its measurement were tried as they were built, on the block and on stand-ins with known tones. Each case below was found by a run; its row gives the fix or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - At the drive testbench's reltol of 1e-4 the step control alone put a 15 MHz product 65.5 dB under the 10 MHz one at tt with no mismatch. That floor adds to every sample's 1x product, and the rejection statistic at ``ff_1v10`` read 34.9 dB against 36.6 dB at 1e-5.
     - medium
     - The conversion deck runs at a reltol of 3e-5, which reads 36.3 dB there and a nominal rejection of 78.5 to 104 dB at the corners, for about 1.5 times the run time of 1e-4.
     - Single ``signoff sim signoff/shm2x.toml conversion --samples 40`` runs at ``ff_1v10`` at the three tolerances, and the nominal runs of ``signoff run signoff/shm2x.toml`` (``doc/shm2x.md``).
   * - C2
     - A conversion script that stops with an error on an unsettled record voids the run, so the settling row gets no value and the planted fault ``slow_gate_bias`` is an error of the sign-off, not a catch.
     - high
     - On a record whose gates move more than 2 mV, the script prints the settling alone and withholds every other figure, so the settling row fails on its value and the other rows have none.
     - ``conversion-settle-past`` and ``conversion-settle-under`` in ``make test``; ``slow_gate_bias`` caught in ``signoff run signoff/shm2x.toml``.
   * - C3
     - A stand-in whose IF carried 20 mV at 215 and 410 MHz read a 9 uV product at 15 MHz 0.04 dB off, close to the 0.05 dB asked of the hand calculation, because the interpolation error of the large tones in ``linearize`` lands in every bin.
     - low
     - The stand-in takes the mean off its squared LO term, so its IF carries no large RF tone, and its 15 MHz product is 89 uV. The block's own floor is bounded by its nominal rejection of 78.5 to 104 dB.
     - ``conversion-hand`` in ``make test`` reads all three figures within 0.01 dB of the calculation.
   * - C4
     - The edge times read on the record's 48.8 ps grid run long for short edges: a linear 100 ps edge reads about 95 ps from 10 to 90 % instead of 80 ps, and the block's gate edges are 81 to 130 ps.
     - low
     - The comparison with the conductance analysis also predicts with edges 20 % shorter (0.01 dB away) and from the recorded gate waveforms, which need no edge figure.
     - ``gates-edges-short`` in ``make test``; ``doc/results/block.md`` from ``make analysis``.
   * - C5
     - The architecture's model of the rejection, e = dt + j dw / (2 tan(pi D)), applied to each sample's own skew and width difference, puts the statistic 2.0 to 5.0 dB under the measured one, over 3 dB at three corners, because a width difference at half the gate swing overstates the width difference of the switches' conductance pulses. Applied to the measured sigmas, the same model's median lies within -1.1 to +1.6 dB of the measured statistic.
     - low
     - None needed in the block: the row is judged on the measured samples. The rejection study also runs the conductance analysis on each sample's own gate waveforms, which follows the samples with a correlation of 0.98 to 0.99 and puts the statistic within -0.1 to +2.7 dB of the measured one.
     - ``make rejection`` (``doc/results/rejection.md``), on the samples and seeds of ``signoff run signoff/shm2x.toml``.

Review of the layout checks and the build
-----------------------------------------

A second random draw of layout faults on the built cells, with a new seed, caught all 48 of its random faults and passed its 12 near-misses, but three kinds of fault outside the draw passed the layout checks (K1 to K3). A trial of the project as a new user would run it found the build and documentation cases (G1 to G11). Each was mended at its cause, with a test that failed before the mend.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - K1
     - A p ring whose tap squares at the four outer corners are erased, so that its bands touch only at the corners, passed the ring check. The fill moved in four directions and could not slip between two squares that meet at a corner, while Magic does not join shapes that touch only at a corner, so the ring is open.
     - high
     - The fill also steps diagonally between two wall cells that meet only at a corner, and the report names that corner (``p+ tap open: ... leaves the ring at (5.5000, 5.5000) um, where two of its rectangles meet only at a corner``).
     - ``ring-corner-pinch``, ``ring-corner-pinch-one`` and the clean ``ring-corner-whole`` in ``make test``; the planted fault ``ring_corner`` (the tap bands of every ring stop short of the corners) is caught by ``make check`` in ``signoff run signoff/primitives.toml``.
   * - K2
     - A gap cut across the n-well band of an n ring, with the n+ tap, its li and its met1 whole, passed the ring check, because ``checks/flatten.tcl`` wrote no n-well. The well is what isolates the devices inside.
     - high
     - ``checks/flatten.tcl`` writes the n-well rectangles, and the ring check floods the well under each n+ tap as a fourth wall. An n+ tap with no well under it fails.
     - ``ring-gap-well`` (a gap of one grid step), ``ring-n-no-well``, the clean ``ring-n-clean`` and the ``ring-well-*`` cuts in the built n rings, in ``make test``; the planted fault ``well_gap`` is caught by ``make check`` in ``signoff run signoff/primitives.toml``.
   * - K3
     - One dummy finger drawn 0.17 um long beside matched fingers of 0.15 um (DRC-clean) passed the dummies check, which looked only at the dummies' gate nets.
     - medium
     - The dummies check compares each dummy's w and l, read from its gate rectangle along and across the row, with the matched fingers of its row and fails on any difference. LVS fails the same layout too: on a copy with the patch, ``signoff run signoff/primitives.toml --only lvs`` failed both switch pairs with ``nfet_01v8_lvt: 4 in the layout, 3 in the schematic (parallel ones as one)``, because the long dummy is not merged with the other dummies. The three rings passed.
     - ``dummies-long-left``, ``dummies-long-right``, ``dummies-wide`` and ``dummies-vertical-long`` in ``make test``; the planted faults ``dummy_long`` (caught by ``make check``) and ``dummy_long_lvs`` (caught by ``lvs``) in ``signoff run signoff/primitives.toml``.
   * - G1
     - An uncaught Tcl error in the generator, such as one raised while a part of ``cells/`` is sourced, left Magic to exit 0, so ``make cells`` succeeded with the cell's old views.
     - high
     - The whole generator, the sourcing of its parts included, runs under one catch that exits 1. The make rule removes the cell's views before Magic runs, gives Magic its standard input from ``/dev/null`` and fails when any view is missing afterwards.
     - ``generate-part-error`` and ``generate-silent-magic`` in ``make test``.
   * - G2
     - With ``build/mag`` or ``build/views/lef`` read-only, the generator exited 0 and kept stale views, or deleted the ``.mag`` and ``.spice`` and still exited 0. Magic's ``save`` raises no error on a file it cannot write.
     - high
     - Each view is written under a temporary name, checked, and moved into place only when all three exist. Any failure removes the cell's views and names any file that cannot be removed.
     - ``generate-read-only-*`` in ``make test``, run as an unprivileged user, each after checking that the folder really refuses a write.
   * - G3
     - A dict removed from ``params/`` left its views in ``views/`` after ``make views``, so the rebuilt comparison passed in a working tree and failed in CI.
     - medium
     - ``make views`` makes ``views/`` exactly the views of the dicts, and ``make cells`` removes the build views of a removed dict.
     - ``generate-views-exact`` in ``make test``.
   * - G4
     - Numbers typed as ``0x10``, ``+2``, ``2e0`` or ``010`` were written into the SPICE view as typed, and Tcl read ``010`` as octal.
     - medium
     - Every number of a dict is a plain decimal, read as such and written in one form (``2.0`` as ``2``, ``010`` as ``10``); any other form stops with the key's name. The SPICE view of ``cuapair_swpair_w8`` now says ``w=2``.
     - ``params-decimal-*`` and ``params-half-dummy`` in ``make test``.
   * - G5
     - ``make test`` left ``build/checks/cuapair_swpair_absent.txt`` behind, and other tests wrote under ``build/tests``.
     - low
     - Every test writes only under one temporary folder of the run, which the run removes at its end.
     - ``make test``, with ``checks-run-missing`` on a scratch copy.
   * - G6
     - ``make -f ROOT/Makefile`` from another folder, or a script started outside the root, wrote into that folder's ``build/``.
     - medium
     - The Makefile runs itself again from its own folder, and every script takes its paths from the project's root.
     - ``generate-elsewhere-*``, ``listed-elsewhere``, ``checks-run-elsewhere`` and ``flatten-elsewhere`` in ``make test``, each asserting that the folder it ran from stays empty.
   * - G7
     - ``make CONFIGS=signoff/primitives.toml signoff`` failed the listed check, so one configuration could not be signed off alone.
     - low
     - ``make signoff-NAME`` signs off ``signoff/NAME.toml`` after the layout checks and the listed check, which always reads every configuration.
     - ``generate-signoff-primitives``, ``generate-signoff-shm2x`` and ``generate-signoff-configs`` in ``make test``.
   * - G8
     - With ``ngspice`` missing, ``make test`` printed 48 stack traces.
     - low
     - The test runner checks for ``magic``, ``ngspice`` and ``make`` first and stops with one line naming the missing tool.
     - ``harness-missing-tool`` in ``make test``.
   * - G9
     - ``gnuplot`` was not installed by ``.ci/run``, and the studies wrote their ``.md`` before running gnuplot, so a failed plot left a new report beside an old picture.
     - medium
     - ``.ci/run`` installs ``gnuplot-nox``. Every study looks for its tools first and stops with one line naming a missing one, works under ``build/`` and moves its report and picture into ``doc/results/`` together only when every step has succeeded.
     - ``results-publish-*``, ``studies-*-missing``, ``studies-rejection-plot-fails`` and ``studies-rejection-reuse`` in ``make test``; ``make analysis`` and ``make rejection`` rewrote their reports unchanged.
   * - G10
     - The layout pictures had 8 px labels, a clipped ``GB`` label and no scale, and ``doc/results/analysis.png`` squeezed the operating region and had no legend entry for its 1.5 dB band.
     - low
     - Port labels 16 px tall outside the cell with leaders, a scale bar in um and a legend of the drawn layers; the analysis plot gives the operating region a panel of its own, and both plots give every band and marker a legend entry.
     - ``make pictures``, ``make analysis`` and ``make rejection``, each picture looked at after the run.
   * - G11
     - Adding a switch pair needed steps that nothing documented, and ``benches/swpair.sp`` named the two present cells, so every new pair meant editing the bench.
     - medium
     - The bench is a command, ``benches/swpair.tcl``, that reads every pair of its ``cell`` list from the netlist signoff gives it, in one ngspice run. A sample's mismatch draws follow the devices before them, so a new pair goes at the end of the list and leaves the other pairs' figures as they were. ``doc/primitives.md`` gives every place a new cell or kind is named, in order, with a third pair as the example, and the default of every key.
     - ``newcell-signoff`` in ``make test`` follows that example in a copy of the project and reaches SIGNOFF PASS; ``newcell-quoted`` holds the document to the files the test uses; ``swpair-*`` test the bench on ideal stand-in switches (100 and 102 ohm read 1.9802 %, the hand figure). ``signoff run signoff/primitives.toml`` gave the same figures as the old bench.
