Design review
=============

Each row is a failing case found in the architecture of the library or the mixer, with its severity, the fix or the reason for none, and the test or run that covers it. No limit of the specification was eased. Where a case was first worked in a run that the project does not hold, its figures are left out and the row names the run that covers the case now. The mixer's figures are given once, in the datasheet *cuapair_shm2x, the 2x sub-harmonic down-mixer*, section Figures.

R1 to R8 were found in the architecture before any design work, with small ngspice runs on the kit's models and with arithmetic, and S1 to S5 by reading the architecture again against the specification. P1 to P5 were found by trying the built primitives as a new user would. L1 to L5 came with the change to a pulse buffer, D1 to D7 from reading the first drawn buffer (with nfet comparators in front of the squarers), and E1 to E4 from reading the changed one. C1 to C5 were found by running the conversion testbench on the block and on stand-ins, K1 to K3 by a second random draw of layout faults, G1 to G11 by a trial of the build as a new user would run it, N1 to N6 by reading the project's files side by side with the field's model codebases, M1 to M4 by building the compression testbench, W1 to W3 by running the LO drive sweep, I1 to I5 by building the idler testbench, F1 to F3 by a held-out draw of layout faults with a new seed, T1 to T4 by fitting the compression row and the conversion runs into CI's time on two cores, X1 to X4 by building the MIM array, B1 to B6 by a review of the plan for the block's layout, and U1 by runs of the block with an unbalanced LO, which the project does not hold, carried here with the tests and runs that cover each, where later parts of the work close some.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Inverter chains drive each gate with a 50 % square wave, so one switch is always on, the conductance has almost no 2fLO term and the loss is far over its limit.
     - high
     - The LO buffer makes one narrow pulse per LO period in each of two mirror-image paths, half a period apart and not overlapping. The LO input is differential.
     - ``make analysis`` sweeps ideal pulses up to 50 % duty (*Conductance analysis against ngspice*). ``make losweep`` at commit 6c19e69 (*LO drive sweep of the mixer*) searches the ideal pulse's duty, swing and mean at ss_1v10 with the block's edges, and finds its least at duty 0.125. ``drive_duty_a``, ``drive_duty_b``, ``drive_overlap`` and ``cl_ssb`` in ``signoff run signoff/shm2x.toml``.
   * - R2
     - At ss_1v10 a pair of 30 um switches stays over the loss limit even with ideal pulses, because its on-resistance is hundreds of ohms against the 50 ohm source.
     - high
     - The block uses ``cuapair_swpair_w120``, 16 fingers of 7.5/0.15 um a switch. The conductance study finds that more width buys little loss at ss_1v10.
     - ``signoff sim signoff/primitives.toml swpair -j 1`` at commit b054121 reads 18.82 ohm a switch at ss_1v10. ``cl_ssb`` in ``signoff run signoff/shm2x.toml``. ``make losweep`` at commit 6c19e69: with 120 um a switch the ideal drive's least at ss_1v10 is 10.15 dB in the analysis and 10.08 dB in the kit's devices, and the block reads 10.50 dB there at its least (-16 dBm of LO) and 11.24 dB at 0 dBm.
   * - R3
     - ``linearize`` keeps both ends of the record, so a stop time a whole number of steps after the start gives one point more than a power of two. ngspice's ``fft`` pads it and applies a Hann window, and the 10 MHz product leaks into the 15 MHz bin.
     - high
     - The record is defined once in ``benches/lib/record.sp``. ``benches/lib/spectrum.tcl`` takes the bins by a DFT over exactly its points, with no window, and fails on any other length or a non-uniform step.
     - ``spectrum-two-tones``, ``spectrum-amplitude``, ``spectrum-4097`` and ``spectrum-raw`` in ``make test``.
   * - R4
     - The 1x rejection row takes mean - 3 sigma of a dB figure that spreads widely under mismatch, so it can miss although every sample is far above the limit.
     - high
     - Budget a mean of at least 57 dB from switch area and overdrive, a timing budget between the paths (L3) and matched coupling caps. The statistic stays as specified.
     - ``rej1x`` in ``signoff run signoff/shm2x.toml``. ``make rejection`` (*1x rejection in the mixer*).
   * - R5
     - The fault's first pattern, ``AABB/BBAA``, is itself common-centroid, so the centroid check would pass it.
     - high
     - The fault plants ``ABBA/BABA``, whose centroids sit half a finger pitch apart. The example pattern is ``ABBAABBA/BAABBAAB``.
     - ``centroid-aabb``, ``centroid-abba-baba`` and ``params-example`` in ``make test``. The fault ``pair_off_centroid`` in ``signoff run signoff/primitives.toml``.
   * - R6
     - A generator that writes straight into the committed ``views/`` makes ``[[rebuilt]]`` compare each view with itself.
     - high
     - The generator writes only into ``build/views/``, and ``make views`` copies into ``views/``.
     - The fault ``stale_view`` in ``signoff run signoff/primitives.toml``.
   * - R7
     - A 20 % wider switch leaves the LO leakage and 1x rejection rows met at every corner of the specification, because the IF hold cap shunts the unbalanced gate coupling.
     - medium
     - No fix, because the design is not weakened to catch a fault. Both entries are to run only with ``--release``. When the patch is written it stays a listed miss with its figures.
     - None yet. The patch is not written (``brief:fault:wide_switch_iso``, ``brief:fault:wide_switch_rej``).
   * - R8
     - The conversion runs first planned would not fit CI's 60 minutes on 2 cores.
     - high
     - The widened-switch faults are release-only, and sweeps stay inside one run.
     - ``.ci/run`` on a clean clone of main at commit ca09035 under ``taskset -c 0,1``, with the other cores idle: 34 min 53 s in all, 248 conversion runs of 11.7 s each on average (datasheet, section *Cost of CI*).
   * - S1
     - A gate-bias trim that exists only in the testbench would let the bench search each sample's best offset, while the block has no trim.
     - high
     - No bench search. A trim, if needed, is built into the block with a control port and a written calibration.
     - No trim is built, because ``rej1x`` is met by sizing alone with one run a sample, for ``LON`` exactly ``-LOP``.
   * - S2
     - The centroid check grouped devices by gate net only, so a 1:1 mirror drawn ``RROO`` passes and matched caps have no groups.
     - high
     - Transistors are grouped by gate, drain and source nets, and caps by plate nets. Fewer than two groups fails.
     - ``centroid-mirror-*``, ``centroid-mim-*`` and ``centroid-one-group`` in ``make test``. The mirror and MIM array are not built (``brief:cell:mirror``, ``brief:cell:mimarray``).
   * - S3
     - With the architecture's first 3 pF coupling cap, 0.6 pF gate and 100 kohm, the gate bias time constant is 360 ns, so a short settling reads the loss low at ss_1v10.
     - high
     - The record starts after the slowest bias has settled. When either gate's mean moves between the record's halves by more than the ``drive_settle`` limit, the conversion script prints the settling alone.
     - ``drive_settle`` and the fault ``slow_gate_bias`` in ``signoff run signoff/shm2x.toml``. ``conversion-settle-past`` and ``conversion-settle-under`` in ``make test``.
   * - S4
     - The ring check started its fill only from gates, so a ring cell with a segment deleted had no start point and passed.
     - high
     - A cell with no device is flooded from the middle of its bounding box, and taps with no start point fail.
     - ``ring-cell-gap-tap`` and ``ring-cell-clean`` in ``make test``. The fault ``ring_gap`` in ``signoff run signoff/primitives.toml``.
   * - S5
     - ``LOP`` and ``LON`` had no stated DC level, and a ground-referenced 50 ohm source peaks under a CMOS threshold at ss.
     - high
     - The LO ports are ground-referenced. Each squarer is AC-coupled and biased at its own trip point.
     - The drive rows at ss_1v10 in ``signoff run signoff/shm2x.toml``.
   * - P1
     - A gap cut in a ring's met1 alone passed the ring check, which flooded only the tap and its li strap.
     - high
     - The met1 over each tap is a third wall. A tap with no met1 over it fails.
     - ``ring-gap-met1``, ``ring-no-met1`` and ``ring-met1-*`` in ``make test``.
   * - P2
     - With ``PDK_ROOT`` on an empty folder, Magic ran its ``minimum`` tech and the generator wrote empty rings and reported success.
     - medium
     - The generator and ``checks/flatten.tcl`` stop, naming ``PDK_ROOT``, when sky130A is not loaded. Every cell depends on the kit's magicrc.
     - ``generate-pdk-*`` and ``flatten-no-tech`` in ``make test``.
   * - P3
     - A new dict in ``params/`` that no configuration lists reached SIGNOFF PASS without DRC or LVS.
     - high
     - ``make listed`` fails, naming the cell, on an unlisted dict or a listed cell with no dict.
     - ``listed-*`` in ``make test``.
   * - P4
     - The on-resistance match rows ran their samples at tt only, although mismatch grows as the overdrive falls.
     - medium
     - Both rows run 20 samples at tt, ss_1v10 and ff_1v32.
     - ``signoff sim signoff/primitives.toml swpair -j 1`` at commit b054121 reads 2.50 % (``cuapair_swpair_w8``) and 0.63 % (``cuapair_swpair_w120``) at ss_1v10, against 1.81 % and 0.42 % at tt.
   * - P5
     - The analysis report carried sentences that its run did not compute and gave the 1.1 V corner a 1.2 V swing.
     - medium
     - Every sentence of the report is formatted from the run's figures, and conclusions go in ``doc/conductance.md``. The swing follows the corner's supply.
     - ``make analysis``, and ``summary-*`` in ``make test``.
   * - L1
     - A quadrature generator whose squarers are high about half the period gives a duty above the 25 % edge of the window.
     - high
     - The duty is set by the lag difference of two all-pass RC networks.
     - ``drive_duty_a`` and ``drive_duty_b`` at every corner. The misses at ``ff_hot_1v10`` and ``ff_hot_1v32`` stand in ``signoff/pending``.
   * - L2
     - At ff and 1.32 V the estimated buffer, gate drive and replica together reach the current limit.
     - high
     - The current is budgeted as a sum at ff_1v32, with the buffer well under the limit.
     - ``idd`` in ``signoff run signoff/shm2x.toml``.
   * - L3
     - A budget of 2 ps for both skew and width difference asked for more buffer current than the limit allows, although the two add in quadrature.
     - high
     - Budget a skew sigma of 3 ps and a width-difference sigma of 6 ps, and let the testbench judge rejection itself.
     - ``drive_skew``, ``drive_width`` and ``rej1x``. The misses at ``ss_cold_1v10`` stand in ``signoff/pending``.
   * - L4
     - One trim code for all samples cannot shrink a random spread, and a code a sample needs a search.
     - medium
     - A trim, if built, is calibrated in each run at 1.2 V and 27 C and held while the run moves to the corner.
     - No trim is built (S1).
   * - L5
     - A relative RC error e of a phase network moves an edge by about e / (2 w), so a narrow res_high_po costs picoseconds an edge.
     - medium
     - The network resistors are strips 5.73 um wide and 35 to 48 um long.
     - The sigma rows and ``rej1x`` run with the kit's mismatch on every device.
   * - D1
     - The squarers' trip points sit well under VDD/2, and by arithmetic the pulses would fall under the duty window.
     - high
     - None needed. A duty error common to I and IB narrows A and B alike, and the simulated duty stays in the window.
     - ``drive_duty_a`` and ``drive_duty_b``.
   * - D2
     - By arithmetic the comparators, squarers and NAND and driver pfets sum to sigmas over the timing budget.
     - high
     - The comparators were removed, and the squarers were made larger (48/0.35 and 96/0.7) and fed from wide-resistor networks.
     - ``drive_skew`` and ``drive_width`` (E2 for ``ss_cold_1v10``).
   * - D3
     - The comparator tail sat in triode at every corner.
     - medium
     - The comparators were removed.
     - None needed.
   * - D4
     - The Q network's 12.4 kohm resistor drove the comparator's input capacitance, so Q fell well short of I's amplitude.
     - medium
     - The Q network has 2.80 kohm and 1 pF and drives a squarer through a 2 pF cap.
     - The duty rows, which move with the lag of Q.
   * - D5
     - The resistor lengths left out the head resistance of res_high_po.
     - low
     - The lengths allow for it, and the schematic's comments give the values.
     - The drive rows run on the drawn geometries.
   * - D6
     - Resistor widths of 1 and 4 um are not kit widths, and MIM caps over 30 um a side are not one kit cell, so LVS with sizes would fail.
     - low
     - The resistors use 0.35, 1.41 and 5.73 um. The MIM caps stay single devices until ``mimarray`` exists.
     - None yet (``brief:cell:mimarray``, ``brief:cell:shm2x``).
   * - D7
     - The testbench claimed every bias time constant was under 20 ns, while the LO coupling caps' bias was several times slower.
     - low
     - The LO coupling caps were removed, and the record in ``benches/lib/record.sp`` starts after the squarers' self-bias has settled.
     - ``drive_settle``.
   * - E1
     - The squarers load the phase networks, so the lag difference at their inputs is well under its unloaded value, and by arithmetic a weak LO takes the duty under the window at 1.32 V.
     - high
     - The Q network (2.80 kohm) centres the loaded duty. Confirmed by the LO drive sweep: at 1.32 V the duty falls under 0.15 below -22 dBm at ss_1v32 and below -26 dBm at ff_1v32, 22 and 26 dB under the specified drive.
     - ``drive_duty_a`` and ``drive_duty_b`` at every corner. ``make losweep`` at commit 6c19e69 (*LO drive sweep of the mixer*).
   * - E2
     - At ss, -40 C and 1.1 V the squarer pfets are starved, and by arithmetic the pulses narrow with a large skew sigma.
     - high
     - Confirmed in part. At ``ss_cold_1v10`` the duty stays in the window but both sigmas miss, and the misses stand in ``signoff/pending``. The LO drive sweep puts the knee there at -1 dBm (W1).
     - ``drive_skew`` and ``drive_width`` at ``ss_cold_1v10``. ``make losweep`` at commit 6c19e69.
   * - E3
     - The squarers idle at their trip points, so with no LO the current can pass its limit.
     - medium
     - No fix, because the specification holds the current at 0 dBm of LO. The datasheet tells the user to gate the block when the LO is off.
     - No run holds the LO off. ``make losweep`` at commit 6c19e69 reads 0.061 to 2.775 mA at -30 dBm of LO, where no corner pulses, over the limit at ``ff_hot_1v32``.
   * - E4
     - The testbench gave the squarers' self-bias a time constant shorter than its RC at the high-resistance corner.
     - low
     - The loop settles faster than its RC, and the record start allows for it.
     - ``drive_settle`` and the fault ``slow_gate_bias``.
   * - C1
     - At a reltol of 1e-4 the step control alone puts a 15 MHz product into the record, which adds to every sample's 1x product.
     - medium
     - The conversion deck runs at a reltol of 3e-5.
     - None. The tolerances were compared in runs of an edited deck that the project does not hold.
   * - C2
     - A script that stops with an error on an unsettled record voids the run, so ``slow_gate_bias`` is an error, not a catch.
     - high
     - On an unsettled record the script prints the settling alone, so that row fails on its value.
     - ``conversion-settle-past`` and ``conversion-settle-under`` in ``make test``. ``slow_gate_bias``.
   * - C3
     - A stand-in whose IF carries large RF tones reads its small 15 MHz product off, because ``linearize`` spreads the large tones' interpolation error into every bin.
     - low
     - The stand-in takes the mean off its squared LO term, so its IF carries no large RF tone.
     - ``conversion-hand`` in ``make test`` (within 0.01 dB of the calculation).
   * - C4
     - Edges of a few steps read long on the record's grid, and the block's gate edges are that short.
     - low
     - The comparison with the conductance analysis also predicts with shorter edges and from the recorded waveforms.
     - ``gates-edges-short`` in ``make test``. ``make analysis`` (*The block's conversion loss against the conductance analysis*).
   * - C5
     - The architecture's model of the rejection, fed each sample's skew and width difference, reads several dB under the measured statistic.
     - low
     - None needed, because the row is judged on the samples. The study also runs the conductance analysis on each sample's gate waveforms.
     - ``make rejection`` (*1x rejection in the mixer*).
   * - K1
     - A p ring whose tap bands touch only at the corners passed the ring check, although Magic does not join shapes that meet at a corner.
     - high
     - The fill also steps diagonally between walls that meet at a corner, and the report names the corner.
     - ``ring-corner-*`` in ``make test``. The fault ``ring_corner`` in ``signoff run signoff/primitives.toml``.
   * - K2
     - A gap across the n-well band of an n ring passed the ring check, because ``checks/flatten.tcl`` wrote no n-well.
     - high
     - ``checks/flatten.tcl`` writes the n-well, and the well under each n+ tap is a fourth wall.
     - ``ring-gap-well``, ``ring-n-*`` and ``ring-well-*`` in ``make test``. The fault ``well_gap``.
   * - K3
     - A dummy drawn 0.17 um long beside matched fingers of 0.15 um passed the dummies check.
     - medium
     - The check compares each dummy's w and l with the matched fingers of its row.
     - ``dummies-*`` in ``make test``. The faults ``dummy_long`` and ``dummy_long_lvs``.
   * - G1
     - An uncaught Tcl error in the generator left Magic to exit 0, so ``make cells`` kept the old views.
     - high
     - The generator runs under one catch that exits 1, and the make rule removes the views first and fails on a missing one.
     - ``generate-part-error`` and ``generate-silent-magic`` in ``make test``.
   * - G2
     - With a read-only ``build/mag``, the generator exited 0 and kept stale views, because Magic's ``save`` raises no error.
     - high
     - Each view is written under a temporary name and moved into place only when all three exist.
     - ``generate-read-only-*`` in ``make test``.
   * - G3
     - A dict removed from ``params/`` left its views in ``views/``.
     - medium
     - ``make views`` makes ``views/`` exactly the views of the dicts.
     - ``generate-views-exact`` in ``make test``.
   * - G4
     - Numbers such as ``0x10`` or ``010`` were written into the SPICE view as typed, and Tcl read ``010`` as octal.
     - medium
     - Every number of a dict is a plain decimal, and any other form stops the generator.
     - ``params-decimal-*`` in ``make test``.
   * - G5
     - ``make test`` left files under ``build/``.
     - low
     - Every test writes only under one temporary folder, removed at the end of the run.
     - ``checks-run-missing`` in ``make test``.
   * - G6
     - ``make -f ROOT/Makefile`` from another folder wrote into that folder's ``build/``.
     - medium
     - The Makefile runs itself again from its own folder, and scripts take their paths from the root.
     - ``*-elsewhere*`` in ``make test``.
   * - G7
     - One configuration could not be signed off alone, because the listed check failed.
     - low
     - ``make signoff-NAME`` signs off ``signoff/NAME.toml``, and the listed check always reads every configuration.
     - ``generate-signoff-*`` in ``make test``.
   * - G8
     - With ``ngspice`` missing, ``make test`` printed a stack trace for every test.
     - low
     - The runner checks for its tools first and names a missing one.
     - ``harness-missing-tool`` in ``make test``.
   * - G9
     - ``.ci/run`` did not install ``gnuplot``, and a failed plot left a new report beside an old picture.
     - medium
     - ``.ci/run`` installs ``gnuplot-nox``, and a study moves its report and picture into ``doc/results/`` together.
     - ``results-publish-*`` and ``studies-*`` in ``make test``.
   * - G10
     - The layout pictures had unreadable labels and no scale, and the analysis plot left its 1.5 dB band out of the legend.
     - low
     - Larger port labels, a scale bar and a legend of the layers. Every band and marker of a plot has a legend entry.
     - ``make pictures``, ``make analysis`` and ``make rejection``.
   * - G11
     - Adding a switch pair needed undocumented steps, and the switch-pair bench named its cells.
     - medium
     - ``benches/swpair.tcl`` reads every pair of its ``cell`` list, and ``doc/primitives.md`` gives the steps of adding a primitive.
     - ``newcell-signoff``, ``newcell-quoted`` and ``swpair-*`` in ``make test``.
   * - N1
     - The coherent record was stated in four files, one of them with an old start, and the FFT bins and the settling limit were bare numbers in the conversion script.
     - medium
     - The record and the tone frequencies are defined in ``benches/lib/record.sp``, which both decks include and ``benches/lib/spectrum.tcl`` reads. The bins are computed from the frequencies, and the settling limit is read from the row ``drive_settle``. The LO and RF amplitudes stay literal in the two decks, because ngspice reads 0.4472 from a ``.param`` one bit lower than from a source line and that moves the time steps.
     - ``record-*``, ``conversion-bin-*``, ``conversion-tones*`` and ``conversion-settle-*`` in ``make test``, and ``signoff sim signoff/shm2x.toml conversion lodrive --corner tt,ff_1v32 --samples 0`` before and after, with equal figures.
   * - N2
     - The studies read signoff's own folder ``build/signoff/``, which every sign-off run empties, and repeated the corners, sample count, limit and finger count.
     - medium
     - Each study runs ``signoff sim ... --out`` into its own folder under ``build/`` and stops on a missing run, figure or record. Corners, samples, limits and fingers are read from the configuration and the block's switch-pair dict.
     - ``results-run-*``, ``results-figures-*`` and ``studies-*`` in ``make test``, and ``make analysis`` and ``make rejection``.
   * - N3
     - Adding a primitive kind touched five files, and the view writer held the switch pair's ports.
     - medium
     - Each kind is one file ``cells/KIND.tcl`` with the procs ``defaults``, ``numbers``, ``check``, ``draw``, ``ports``, ``devices`` and ``checks``, found by the dict's ``kind``.
     - ``kinds-*`` in ``make test``, which add a made-up kind in a scratch copy.
   * - N4
     - Four scripts had their own copies of reading and writing a text file, and two parsed the configurations each in its own way.
     - low
     - ``lib/files.tcl`` and ``lib/config.tcl`` are shared by the generator, the benches, the checks and the studies.
     - ``config-*`` in ``make test``.
   * - N5
     - The datasheet gave the gates' duty as 0.155 to 0.253 over the whole range, but ff at 85 C and 1.1 V with high passives reads 0.260.
     - medium
     - That crossing is the corner ``ff_hot_1v10`` of ``signoff/shm2x.toml``, and its duty stands as a miss in ``signoff/pending`` until the buffer is mended. The datasheet states the range only over the corners that were run.
     - ``signoff run signoff/shm2x.toml``.
   * - N6
     - Figures in the documents came from runs that the project cannot repeat, and runs were named by date.
     - low
     - Every figure names its make target or ``signoff`` command and its commit, and the generated reports write their commit themselves. Figures without such a run were removed.
     - ``results-commit-*`` and ``results-written-by`` in ``make test``.
   * - M1
     - The loss curves upward between steps near compression, so a sweep with steps of several dB there reads the point off by tenths of a dB, on the side of the chord.
     - low
     - The sign-off's search stops once two steps at most 0.25 dB apart bracket the point, and the post script refuses a bracket wider than 0.3 dB. The sweep of ``make compression`` steps 0.25 dB from -9 to -1.5 dBm. The stand-in, whose point is known, is read within 0.02 dB by the search and within 0.05 dB by the sweep.
     - ``compression-standin``, ``compression-standin-sweep``, ``compression-bracket-widest``, ``compression-sweep-coarse``, ``compression-deck-steps`` and ``compression-known`` in ``make test``.
   * - M2
     - An amplitude formula that takes the power in mW instead of W, as a first draft of the testbench did, drives every step 30 dB below its power. The sweep then never compresses, and a table that took its powers from the step list would hide why.
     - high
     - Each record's available RF power is read from the source's own column and must lie within 0.05 dB of its step's power, and the table takes the power read, not the step's.
     - ``compression-record-off`` and ``compression-standin-loss`` in ``make test``.
   * - M3
     - A run that stops between steps, or a folder that keeps a record of an earlier run with more steps, would give the search a table that is short or has a stranger in it.
     - medium
     - The run writes its count of steps when it ends, and each record the power that its step asks for. The measurement stops on a missing count, a missing record, a record past the count, or a record that asks for no power or for two.
     - ``compression-record-missing``, ``compression-record-extra``, ``compression-count-*`` and ``compression-asked-*`` in ``make test``.
   * - M4
     - The search stopped at the first crossing, so a step out of order after the point went unread and the table passed.
     - low
     - The search checks the order of every step before it looks for the crossing.
     - ``compression-out-of-order-late`` in ``make test``.
   * - W1
     - At ``ss_cold_1v10`` the buffer makes pulses of 0.15 duty or more only from -1 dBm of LO up, so the specified 0 dBm lies 1 dB above the knee, under the 3 dB asked of the LO drive sweep. At the five corners the margin is 16 to 26 dB.
     - medium
     - No fix in this change, so the case is listed here. The squarers are self-biased inverters whose pfets are starved at -40 C and 1.1 V (E2): at -30 dBm the block draws 0.061 mA there, against 0.243 to 1.231 mA at the five corners. Giving them more current moves every drive row and the supply row at all corners, where the supply at ``ff_hot_1v32`` is already 1.415 mA of 1.5 mA, so it is a redesign of the squarers of its own. At ``ss_cold_1v10`` a user needs +2 dBm of LO for 3 dB of margin.
     - ``make losweep`` at commit 6c19e69 (*LO drive sweep of the mixer*), with the knee read again by the drive testbench at -2 and -1 dBm. ``losweep-knee-*`` in ``make test``.
   * - W2
     - The least loss lies at the knee or one or two steps below it, where the pulses are narrowest, not on a plateau above it. The drive rows' duty window and the block's place in it leave the loss at 0 dBm 0.47 to 1.00 dB above the least over LO power at the five corners, and 0.06 to 1.66 dB over all eight.
     - low
     - No fix. At ss_1v10 the search of the ideal drive finds that holding the duty to the window costs 0.08 dB, and the block gives away 1.2 dB in all; its duty of 0.224 and mean of 0.480 V sit away from the best in the window (duty 0.15, mean 0.3 V). Moving them means retuning the phase networks and the replica, left to the re-tuned block.
     - ``make losweep`` at commit 6c19e69. ``losweep-least-*`` and ``optimum-*`` in ``make test``.
   * - W3
     - The supply current falls as the LO grows at most corners, so a weak LO draws more than the specified one: 2.908 mA at ``ff_hot_1v32`` at -25 dBm against 1.415 mA at 0 dBm.
     - low
     - No fix, because the row ``idd`` holds the current at the specified 0 dBm, where it is met. The datasheet gives the current against LO power.
     - ``make losweep`` at commit 6c19e69.
   * - I1
     - A first idler short, one LC branch whose reactance ran capacitive above 810 MHz, left the even sidebands there near a short, and the pair's loss moved with it by more than the row allows. The conductance analysis also moves the pair's loss when the even sidebands far above the RF are shorted, so such a testbench, not the pair, would fail the row.
     - high
     - The network has a pole at every sideband with n even up to \|n\| = 24 and a zero at every multiple of fLO, written by ``analysis/idler_network.tcl``. The deck's AC check holds the shorted port within 1 % of the open one at all 25 kept sidebands.
     - ``idler-network-committed``, ``idler-ports-*`` and ``idler-analysis-pair`` in ``make test``. ``make idler`` at commit 4667c21, where the pair moves by 0.12 dB.
   * - I2
     - At ngspice's own time step the trapezoidal rule moves the network's poles, so in the transient the port is no longer open at 410 MHz, and a stand-in that draws no RF current read a change of loss between the idlers shorted and in 50 ohm.
     - high
     - The idler testbench's transient takes steps of 20 ps at most.
     - ``idler-standin`` in ``make test``, which holds both changes of the stand-in within 0.01 dB.
   * - I3
     - A short at 190 and 210 MHz that leaves fLO between them open needs sharp notches 10 MHz apart, whose modes decay over several hundred ns, longer than any record start the testbenches can afford.
     - medium
     - The idlers either side of each multiple of fLO share one wide zero there, which shorts the LO's harmonics at the RF port too; in the pair those carry no current at odd harmonics. The idler testbench starts its record at 400 ns, and checks the 10 MHz product between the record's halves.
     - ``idler-halves`` and ``idler-start-*`` in ``make test``; the halves check in every run of the idler testbench.
   * - I4
     - The single switch degrades by 0.73 dB with its idlers in 50 ohm, under the 1 dB of the row ``idler_single``.
     - medium
     - No fix. The conductance analysis with every sideband terminated exactly reads 0.80 dB at the same drive, so the 1 dB lies beyond this switch and drive; the row stands in ``signoff/pending`` with its figure.
     - ``idler_single`` in ``signoff run signoff/shm2x.toml``. ``make idler`` at commit 4667c21.
   * - I5
     - ``signoff sim`` stops with an error when a row that its bench feeds is missed, so a study could not read the run of the missed ``idler_single``.
     - low
     - ``make idler`` runs the bench from a copy of the configuration under ``build/idler`` without the idler rows, and checks the post script's figures against its own reading of the records.
     - ``studies-idler-*`` in ``make test``. ``make idler`` at commit 4667c21.
   * - F1
     - A dummy whose li tie to the ring was erased, with a ``VSS`` label on its floating gate pad, passed the dummies and centroid checks. ``checks/flatten.tcl`` took nets by name, and Magic gives a labelled piece that nothing joins to its net a node of its own under the same name.
     - medium
     - ``checks/flatten.tcl`` stops when two nodes of one cell share a name, and names the net with a point and the layer of each piece. LVS fails on the same layout, with the port ``VSS`` open.
     - ``flatten-dummy-tie``, ``flatten-whole``, ``flatten-split-magic`` and the unreadable extractions ``flatten-garbled``, ``flatten-no-node``, ``flatten-no-scale`` and ``flatten-absent`` in ``make test``. The faults ``dummy_tie_cut`` and ``dummy_tie_cut_lvs`` in ``signoff run signoff/primitives.toml``.
   * - F2
     - A matched finger whose met1 gate stub was cut, with a ``GA`` label on the piece that holds its gate contact, passed the centroid check for the same reason as F1, although that finger's gate floats.
     - high
     - The fix of F1.
     - ``flatten-gate-stub`` and ``flatten-two-nets`` in ``make test``. The fault ``gate_stub_cut`` in ``signoff run signoff/primitives.toml``.
   * - F3
     - Two rows of a switch pair joined by a strip of diffusion at one end, with the dummy at the far end of one row deleted, passed the dummies check. It took one connected piece of diffusion as one row and checked only its first and last device along the axis where the gate centres spread further.
     - medium
     - The dummies check finds rows as lines of fingers, two gates being neighbours when diffusion fills the whole space between them, whatever else joins their diffusion. Both ends of every row that holds a matched device must be dummies of the row's size.
     - ``dummies-joined*`` and ``dummies-notch`` in ``make test``. The fault ``rows_joined`` in ``signoff run signoff/primitives.toml``.
   * - T1
     - The row ``p1db`` ran the 38-step sweep at eight corners, which spread over about 25 minutes of a CI run held to two cores, so the whole run took 51 minutes and left too little of its 60 for the extracted block.
     - high
     - The sign-off's testbench searches for the point in one run a corner (T2), and stops after 12 steps at most. The sweep stays as ``benches/compression_sweep.sp``, which no row reads, for ``make compression``.
     - ``make compression`` at commit 12acb44: the search takes 5 or 6 steps a corner and lies within 0.003 dB of the sweep at all eight corners. The CI run of commit ca09035: the eight searches take 428 s of CPU, and the whole run 34 min 53 s on two cores. ``compression-search-steps`` in ``make test``.
   * - T2
     - A search that steers itself by its own measure could stop with the point bracketed by steps far apart, and still print a point off by tenths of a dB.
     - medium
     - The DFT inside ngspice only steers the search. The post script reads every record again and refuses two bracketing steps more than 0.3 dB apart, and the run stops after 12 steps, counted, whatever it has found.
     - ``compression-bracket-widest``, ``compression-sweep-coarse`` and ``compression-standin-never`` in ``make test``.
   * - T3
     - The search takes its steps out of order of power, so its table failed the order check of the sweep's measurement.
     - low
     - The measurement sorts the steps by power before that check, which still stops on two steps at one power.
     - ``compression-search-steps``, ``compression-standin`` and ``compression-repeated`` in ``make test``.
   * - T4
     - The conversion, drive and idler testbenches kept every node and branch of the block at every time step, although their records take six or seven vectors. At 248 conversion runs a sign-off, the writing adds up to minutes on two cores.
     - low
     - Each of these decks saves only the vectors that it records, as the compression and LO sweep decks already did. The records are unchanged to the last digit.
     - One conversion run at tt, timed on an otherwise idle core before and after the change: 11.3 s and 10.8 s, with byte-identical records. ``signoff sim signoff/shm2x.toml idler --corner tt --schematic`` and the same for ``lodrive`` before and after: byte-identical records. The CI run of section *Cost of CI* in the datasheet.
   * - X1
     - Magic's sky130A extraction gives met4 over met3 an overlap capacitance of 84 aF/um2 inside a MIM unit too, where the capm plate on the met4 net lies between them. The extracted caps then read about 4 % high (88 fF on each 2 pF cap of ``cuapair_mim_pair2p``), while silicon has no such term.
     - low
     - No change of the layout: a met4 plate smaller than the capm would cut the term but raise the top plate's resistance, and the kit's own via3 coverage is kept. The datasheet names the term, and the hand calculation is compared with the committed SPICE view, which the extraction does not touch. The match is not affected, because both caps carry the same term.
     - ``mimbench-kit-unit`` and ``mimbench-kit-pair`` in ``make test``. ``signoff run signoff/primitives.toml`` at commit 723a1ad reads 2.0855 pF at tt against 1.9971 pF by hand.
   * - X2
     - The hold cap is one cap, so the centroid check, which fails a cell with fewer than two matched groups, would fail it although nothing in it is matched.
     - medium
     - A kind's ``checks`` proc takes the cell's dict, and a MIM array of one cap leaves out the centroid check. The dummies and ring checks still apply.
     - ``mim-checks`` in ``make test``. ``make check`` on ``cuapair_mim_hold5p``.
   * - X3
     - The dummy units need a tie to ``VSS`` and the met1 band of the ring, and a via stack or met1 under a unit would break the kit's capm.10.
     - high
     - Each dummy ties its top plate to its bottom plate with a via3 beside the capm, and reaches the ring by via2 and met2 outside the units. The generator's tests look under every capm of each cell for anything but its own plates and via.
     - ``mim-clear-*`` and ``mim-clear-fault`` in ``make test``. DRC in ``signoff run signoff/primitives.toml``.
   * - X4
     - With a ring of dummy units all round, the coupling pair and the hold cap take about 24000 um2 together, more than the mixer's stretch area row of 20000 um2 for the whole block.
     - medium
     - No fix in the primitive, which draws what the dict asks. The block's layout will weigh larger units and fewer dummies on the unmatched hold cap, and the area row stays open with what limits it.
     - ``area_um2`` of both cells in ``signoff run signoff/primitives.toml``. ``brief:stretch:area`` in ``signoff/pending``.
   * - B1
     - A mirror about the block's axis cannot exchange a common-centroid cell. In ``ABBA.../BAAB...`` each switch has fingers on both sides of the axis, so GA crosses it, a mirror keeps every point of the axis in place, and GA's shape there would have to be GB's too.
     - critical
     - Common-centroid cells use a turn of 180 degrees about their middle (``exchange rotation``), which keeps one point in place. The switch pair was redrawn so that GA's buses, spines and pin are GB's turned, and D and S map onto themselves, which made each cell 4.6 um wider. Its D to GA and D to GB capacitances went from 4.92 and 2.18 fF to 3.40 fF each, and A's and B's on-resistance now agree to every printed digit at all three corners. The block, which holds several such cells, is judged electrically by the wiring-balance check on its extracted netlist.
     - The symmetry check's unit cases (``symmetry-*``, among them ``symmetry-touch``, ``symmetry-wrong-move`` and ``symmetry-step-hand``) and the balance check's (``balance-*``, among them ``balance-off-first`` and ``balance-off-second``) in ``make test``. ``make check`` on every matched cell. The fault ``pair_gate_asymmetry`` in ``signoff run signoff/primitives.toml``. The block's balance check comes with its layout.
   * - B2
     - MIM caps over the LO buffer's devices would break the kit's capm.10 (no nwell, diffusion, tap, poly, li or met1 under or across a MIM), which the plan records that signoff's deck does not run. The caps' area was also counted without the units' pitch and dummy rings.
     - high
     - No MIM over devices, only met2 and the caps' own plates under a MIM. The MIM array generator keeps its dummy ties and via stacks beside the units (X3), and the area is counted with pitch and dummy rings (X4). The MIM-clearance check of the block, with its ``tool:`` row, comes with the block's layout.
     - ``mim-clear-*`` and ``mim-clear-fault`` in ``make test`` for the arrays. The block's MIM-clearance check and its unit cases are not written yet (``brief:cell:shm2x``).
   * - B3
     - Faults that must fail a row patched the schematic. Once rows simulate the extracted block, ``slow_gate_bias`` would leave the simulated gate resistors unchanged and fail LVS instead of ``drive_settle``.
     - high
     - Row faults will patch dicts or the generator, so that both views change together. Today the block has no layout, and ``slow_gate_bias`` still patches the schematic, which is what its rows simulate.
     - ``slow_gate_bias`` in ``signoff run signoff/shm2x.toml`` today. The move to the gate resistors' dict comes with the block's layout (``shm2x:faults:slow_gate_bias`` in the shared list of open items).
   * - B4
     - CI time. A drawn block of about 222 transistors ran a conversion run in 43 s against 12 s on the schematic, which would put the conversion runs near 88 minutes on two cores.
     - high
     - "c" extraction, and the rows simulate a reduced netlist of our own. The compression row's search (T1) and the testbenches' saves (T4) cut the schematic's run to 34 min 53 s on two cores.
     - The CI run of commit ca09035 (datasheet, section *Cost of CI*). The reducer and its comparison are not written yet (``brief:study:extraction``).
   * - B5
     - Neighbouring fingers share a diffusion strip, so some patterns of the block's finger arrays cannot be drawn (in ``ABCD`` the squarer devices A and B share the VSS strip, and the NAND's upper devices of the two paths share no net).
     - high
     - Patterns are drawn in runs that share their common net, and the finger-array generator rejects neighbours that share no net.
     - Not built yet: the finger-array generator and its unit case come with the finger arrays (``brief:cell:diffpair``, ``brief:cell:mirror``).
   * - B6
     - With ``extracted`` set, signoff refuses a netlist that does not match the schematic, and a refusal is no catch, so ``bias_short_cl`` could never be caught on a reduced netlist.
     - high
     - The fault's patch also removes ``extracted`` from its copy's configuration, so its row simulates signoff's own extraction of the shorted layout.
     - Not built yet: ``bias_short_cl`` stands in ``signoff/pending`` until the block is laid out.
   * - U1
     - A few degrees of phase error between ``LOP`` and ``LON`` adds a 1x term that can take ``rej1x`` under its limit; the datasheet gave no tolerance.
     - medium
     - The ports table states ``LON`` exactly ``-LOP``.
     - No bench of the project unbalances the LO.
