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
     - None yet (``shm2x:spec:rej1x``).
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
     - A whole ``.ci/run`` on a clean clone with an empty ``HOME``, its processes held to 2 CPUs (``taskset -c 0,1``), took 30 s with the primitives, their layout checks, the listed check and the unit tests. The mixer's runs are not in CI yet.
   * - S1
     - The fallback gate-bias trim for 1x rejection exists only in the testbench. The bench would search the best offset for each sample at each corner and the row would pass, while the block has no trim element, port or stored code, so a part would show the untrimmed figure.
     - high
     - No bench search. If sizing alone misses the row, the trim is built into the block with finite steps, a control port and a written calibration, and one code per sample must hold across supply and temperature.
     - None yet; the mixer is not built. The rule stands in the ``shm2x:spec:rej1x`` row of ``signoff/pending``.
   * - S2
     - The centroid check groups devices by gate net only. A 1:1 mirror drawn ``RROO`` puts all four fingers on the one gate net ``DREF``, leaves one group and passes, and matched caps have no gate at all.
     - high
     - Group transistors by gate net together with their unordered drain and source nets, and capacitors by plate nets. A matched primitive that yields fewer than two groups fails. Off-centroid mirror and MIM cases join the check's tests.
     - The centroid check groups this way. ``centroid-mirror-rroo`` and ``centroid-mim-aabb`` fail, ``centroid-mirror-roor`` and ``centroid-mim-abba`` pass, and ``centroid-one-group`` fails, all in ``make test``. The mirror and MIM array themselves are not built yet (``brief:cell:mirror``, ``brief:cell:mimarray``).
   * - S3
     - With a 3 pF coupling cap, a 0.6 pF gate and a 100 kohm bias resistor, the bias time constant is 360 ns. After 100 ns of settling the gate still sits about 0.1 V high, so the loss reads low at ``ss_1v10``.
     - high
     - Settle for at least five of the slowest bias time constants, or start from the settled bias. The conversion testbench fails when the mean voltage of either switch gate differs by more than 2 mV between the two halves of its window.
     - None yet; the mixer and its conversion testbench are not built (``shm2x:spec:cl_ssb``, ``brief:study:benches`` in ``signoff/pending``).
   * - S4
     - The ring check started its fill only from gates, so a ring cell, or a ringed MIM array, with one segment deleted had no start point and passed.
     - high
     - A cell with no device is flooded from the middle of its bounding box, and a cell with taps and no start point fails.
     - ``ring-cell-gap-tap`` (a ring cell with no device and its top tap segment removed fails) and ``ring-cell-clean`` (the same cell closed passes) in ``make test``. The planted fault ``ring_gap`` removes the top segment of every ring, the three ring cells included, and is caught by ``make check`` in ``signoff run signoff/primitives.toml``.
   * - S5
     - ``LOP`` and ``LON`` had no stated DC level. A ground-referenced 50 ohm source peaks at 0.45 V, below a CMOS threshold at ss, so no pulses are made.
     - high
     - The LO ports are ground-referenced. The LO buffer AC-couples and self-biases its inputs, and the testbenches drive it from sources at 0 V DC.
     - None yet; the LO buffer and its testbenches are not built (``shm2x:spec:idd``, ``brief:study:benches`` in ``signoff/pending``).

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
