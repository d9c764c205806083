Design review
=============

Five reviews are kept here. The plan was reviewed before design work by reviewers who had no part in it.
They read the specification and the plan in three passes (ordinary operation, limits and mode changes,
budgets), worked concrete cases through on paper and ran no circuit, and reported only faults that they could
show (DR-1 to DR-12). A second reading of the plan and the specification added R2-1 to R2-3. The first closed
loop was then reviewed netlist by netlist and bench by bench (R3-1 to R3-13). Its circuit findings were
confirmed by short single-block runs at tt, ss, ff and the slow-cold and fast-hot crossings, its measurement
findings by feeding the bench's own functions synthetic and recorded waveforms, and the whole loop on
transistors was run once for 100 reference cycles at each corner.

Each finding is listed with its failing case, its severity, the fix and the test or run that covers it. A
run named "CI" is the ``.ci/run`` of the commit given under the table. "Not built yet" means that the part
which carries the fix, or the check that covers it, does not exist yet, and the item stands in
``signoff/pending``.


.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With VCTRL biasing the whole symmetric load, a band spans 52 to 150% and Kvco reaches 8 to 24
       GHz/V, so at N = 10 the trim clamps and fc is 11.3 MHz.
     - High
     - A load pair at a fixed bias (VBP) carries about 70% of the cell current beside the VCTRL pair.
     - Ring bench ``kvco_min_ghz_per_v`` and ``kvco_max_ghz_per_v`` at every N's lock point: 1.88 to
       4.31 GHz/V at tt, 1.59 to 2.99 at ss, 2.17 to 4.41 at ff (CI). Over the supply and temperature
       box Kvco reaches 5.57 GHz/V at tt, -40 °C and 0.665 V, over the plan's 5 GHz/V, which stands in
       ``signoff/pending``. The model's bandwidth rows carry it into the loop.
   * - DR-2
     - 1.9 to 6.4 GHz at tt leaves N = 19 without a band at ss, and the lowest band edge 4.3% of a span
       from N = 10 at ff.
     - High
     - 1.8 to 7.0 GHz at tt in 16 bands. The divider counts to 1.2 times the fastest band.
     - Ring bench ``band_margin_pct``: 23.13, 21.25 and 33.52% at tt, ss and ff (CI), and
       ``band_margin_box`` at every process corner over -40 and 125 °C and 0.665 and 0.735 V, at least
       21.1% (CI). Divider bench ``fmax_ratio``: at least 1.94, 1.94 and 1.94 times the fastest band
       (CI, a sweep that stops at 1.94 times), 1.54 at ss with passives at 0.85 (``make crossings``).
   * - DR-3
     - With 8 µA pump steps the codes in use are 2 to 17, so one step is 6 to 50% and fc leaves 4 to 10
       MHz after rounding.
     - High
     - Icp = ICODE × 2.5 µA with a 6-bit code clamped to 8..63, one fractional bit before rounding, and
       VCALHI − VCALLO of at least 0.2 V.
     - The logic bench's cases at Kvco 1.5 and 5 GHz/V for N = 10 and 19 give ICODE 26, 54, 8 and 15
       against 26.4, 50.2, 7.9 and 15.1 from the loop equation (CI). The integer counts leave up to 9%
       of code error at 21.5 counts, over the plan's 5%, which stands in ``signoff/pending``. The
       model's bandwidth rows use the code that the Verilated logic chose.
   * - DR-4
     - At ss, the half-period sampling delay and a 100 MHz replica pole leave 44° of phase margin.
     - High
     - C2 = 1.0 pF, a replica-bias loop of at least 200 MHz, both terms in the model's equations.
     - The model's loop equations hold the T/2 delay and the replica pole that the model bench fits:
       ``phase_margin_min_deg`` 60.1, 59.4 and 55.1° at tt, ss and ff with the nominal and extreme pump
       currents, replica pole 4301 MHz at tt (CI).
   * - DR-5
     - The count window closes on the REF edge that the locked FB edge sits on, so counts read 63 to 65
       at random and loss of lock fires in lock.
     - High
     - The window opens and closes on the falling REF edge and reaches the FB domain through two flip-
       flops.
     - Logic bench cases (CI): FB -2 to +2 ps from REF for 100 windows and 400 ps and 1.5 ns reference
       steps keep LOCK, a single slip and a 1/64 frequency offset drop it. The model held 20 µs past
       lock at N = 19 counted no fall of LOCK at tt, ss and ff (the ``.ci/run`` of commit 0ac06e9);
       it now runs under ``make lock-losses``, outside CI, for its CPU.
   * - DR-6
     - With REF stopped, LOCK holds 1 while the ring falls about 17%.
     - Medium
     - An FB-clocked watchdog clears LOCK and sets a sticky REF_LOST.
     - Logic bench cases (CI): REF stopped for 1 µs clears LOCK after 14 ns and sets REF_LOST after 38
       ns, one deleted REF pulse clears LOCK after 13.5 ns.
   * - DR-7
     - With every band slow, the search ends at band 0 and the loop is released with no status.
     - High
     - After the trim, 16N must lie between the two counts by a tenth of their difference and neither
       may be zero, or CAL_FAIL is set with the loop held at VMID.
     - Logic bench cases (CI): the ring scaled by 0.55 and by 1.4 and a ring that stops at VCALHI each
       end with CAL_FAIL, LOCK low, FORCE high and VCTRL at VMID.
   * - DR-8
     - A forcing path of several kΩ leaves VCTRL 68 to 203 mV short in the first band window, so ICODE
       is 1.4 to 3.5 times too large.
     - High
     - Ladder and switch at most 1 kΩ at mid-rail at ss and at the slow-cold crossing, and a settling
       wait after each forcing. The trim's 16-cycle wait needs about 450 Ω, so the path is 600 Ω of
       ladder with 384-fin and 192-fin switches.
     - Forcing bench (CI): the largest VCTRL error at the start of a count window is 0.025, 0.40 and
       0.0001 mV at tt, ss and ff, and the path is 271, 341 and 210 Ω at mid-rail. The first sizing read
       681 Ω and 7.2 mV at ss, so the ladder was halved and the switches doubled. At the slow-cold
       crossing the figures are 377 Ω and 0.73 mV (``make crossings``). The model's cold start uses the
       path resistance that the model bench measures.
   * - DR-9
     - With C1 and C2 returned to VSS, a 10 mV supply step moves the output by 207 ps at N = 19.
     - Medium
     - C1 and C2 return to VDD and the forcing voltages are ratios of VDD.
     - The ring bench's supply pushing, held by the project row ``supply_pushing`` (at most 3 MHz/mV):
       0.18, 0.97 and 0.06 MHz/mV at tt, ss and ff (CI). The 10 mV VDD step at N = 19 runs under
       ``make supply-step``, outside CI, because the model's run once stalled at a REF edge at ff. In
       ``make supply-step`` of commit c8be45a the model's peak phase error was 7.75, 48.19 and 3.30 ps at
       tt, ss and ff, and the same step on the settling run (detector, pump, bias and filter in
       transistors) gave 18.58 ps at tt and 65.31 ps at ss. The settling run reads more than the model
       because its pump and bias see the step too, which the model leaves out.
   * - DR-10
     - A differential-pair converter and the ring's offsets give 5.2 to 7.1% duty error with the
       systematic part.
     - High
     - Each ring phase is AC-coupled into a resistively self-biased inverter, the phases are merged by
       weak cross-coupled inverters, and the systematic error is held to 1.5%.
     - The duty bench (CI): ring, replica, bias and both buffers, CLKOUT into 8 fF, each of 30 seeds aimed at
       4.75 GHz, mismatch on every device, untrimmed, with ``tests/test_measure.py`` holding its duty
       measurement. At the doubled wire load it read 48.57 to 51.82% at tt and 48.53 to 52.67% at ss, and a
       hand-set 17 mV offset on one buffer input moved the duty by about 0.3% (50.34% against 50.01% at tt).
       At ff the ring of one seed stops, so the rows have no figure there (``design/ring_stops_at_seed``).
       The planted driver fault (fins swapped) is aimed at ``duty_low``.
   * - DR-11
     - 24 storage nodes at 16 times each with a recovery cycle is 60 to 85 core-minutes a corner.
     - Medium
     - One transient a node with its 16 hits, PWL sources, a checked step limit and at most two
       processes a corner.
     - Not built yet (detector bench).
   * - DR-12
     - An upset in BAND[3] moves the band by eight codes and the clock is lost until reset.
     - Low
     - None within the specification. Voted calibration registers are a later mode.
     - Not built yet (model case and datasheet entry).
   * - R2-1
     - N is an APB register, so calibration at reset release runs for the default N, and a later write
       of N leaves the band and the trim for the old one. The response to loss of lock is undefined.
     - High
     - The sequencer latches N for each calibration and restarts at the band search on a write of N or a
       start bit. Loss of lock restarts calibration. A write is tested in each sequencer state.
     - Logic bench cases (CI): a write of N in each of the eight sequencer states and the start bit in
       lock restart the band search once with the new N and lock again.
   * - R2-2
     - The band search rejects a band whose count reads 65 at some phases and keeps one 8% slow, whose
       trim then fails the 16N check although the rejected band was 0.3% off.
     - High
     - The search stores each band's count and keeps the band whose count is nearest 64. Half a band
       step plus the count error must fit inside the trim check's limits.
     - Logic bench cases (CI): a band whose count is 63 or 65 is kept, and at ss and N = 19 the band the
       binary search ends on is counted in a fifth window and kept.
   * - R2-3
     - At ICODE 16 a single binary source with gm/I near 10 per volt moves about 14% (1 sigma) with
       mismatch, which the gain trim cannot see, so a 2-sigma part can leave 4 to 10 MHz.
     - Medium
     - Fixed-seed mismatch on the bias and pump, the lowest and highest currents used in the bandwidth
       and phase-margin figures, and mirror mismatch as its own budget term.
     - The pump was redesigned (R3-4) and the reference current comes from twin eight-high stacks. The pump
       bench gives a current sigma of 6.06, 5.37 and 6.97% (UP) at tt, ss and ff over 30 seeds at ICODE
       16, and the lowest and highest seeds (89 to 114% of nominal at tt) feed the model's bandwidth
       rows, which are met (see R3-4).
   * - R3-1
     - At ss, 0.665 V and -40 °C band 0 reaches only 4.21 GHz, because the loads biased from VBP = 0.425
       VDD slow down when cold.
     - High
     - VBP from a 2-fin diode copy of the fixed load, fed by a threshold-referenced current (Vgs over 24
       kΩ) that rises when cold, and the bank recentred from the measured tables (fixed capacitor 50
       fF).
     - The locked row ``band_margin_box``: at least 21.1% over every process corner at -40 and 125 °C
       and 0.665 and 0.735 V (CI), where the first loop read -46.9% at ss, -40 °C and 0.665 V.
   * - R3-2
     - VBP is a fraction of VDD, so the ring moves 18.2 MHz/mV at tt.
     - High
     - VBP is VDD less the diode's gate drive, with three-high mirrors and a 300 kΩ path from VDD that
       cancels the ring's own pushing.
     - The project row ``supply_pushing`` (at most 3 MHz/mV): 0.18, 0.97 and 0.06 MHz/mV at tt, ss and
       ff, and at most 2.48 over the box (CI).
   * - R3-3
     - The VBP divider's thermal noise is about 8 ps rms, twice the jitter limit.
     - High
     - A low-impedance VBP from the diode copy, filtered by 100 kΩ and 20 pF to VDD (pole near 80 kHz)
       with a bypass while EN is low, and a replica amplifier with a 32-fin pair. The noise budget
       carries VBP, VBN and IREF as sources.
     - The model bench's noise budget: ``jitter_ps`` 2.31, 2.82 and 2.30 ps at tt, ss and ff, of which
       VBP and VBN are listed by source in the bench log (CI). Without the filter VBP alone gave 5.53 ps
       at tt.
   * - R3-4
     - The pump's mirrors run in weak inversion, so one 10 mV offset moves UP by 5 to 11% (sigma 26% and
       31%), and the sources follow a separate replica rather than the real sinks.
     - High
     - An amplifier compares the dummy node with VCTRL and drives the source bias. Its inputs are
       eight-high stacks and its output integrates on 6 pF, so the dummy node sits within 16 mV of
       VCTRL at every seed. A select gate on the VCTRL side of each bit keeps an unused bit's switches at
       the dummy node. The PMOS mirror and the amplifier loads are degenerated, and each sink is an
       eight-high stack of 2-fin devices. IREF comes from twin eight-high PMOS stacks under one gate
       drive. The reset value of TRIM_K was raised to 61.9 to centre the spread.
     - Pump bench (CI): UP 6.06, 5.37 and 6.97% sigma and UP against DN 0.15, 0.24 and 0.14% at tt, ss
       and ff, the dummy node at most 12.9, 15.8 and 14.3 mV from VCTRL. Model bench (CI):
       ``bandwidth_min_mhz`` 4.09, 4.35 and 4.21, ``bandwidth_max_mhz`` 8.98, 9.20 and 9.94 MHz, with
       the lowest and highest of 30 pump seeds.
   * - R3-5
     - The single voted UP node takes 3 to 6 fC and puts 60 to 66 ps of UP on VCTRL.
     - High
     - Three output voters for UP and three for DN, each driving a third of every pump bit's switches,
       with a two-high 3-fin pull-up in place of the 2-fin one.
     - ``errant_pfd`` and ``errant_cp`` carry the three-way ports. The detector upset bench, which hits
       the voter nodes, is not built yet.
   * - R3-6
     - Each REF edge is paired with its nearest FB edge, so a lost cycle reads as lock, and the last 32
       offsets at tt still drift 0.52 ps a cycle.
     - High
     - FB edges are counted one for each REF interval from reset release, and any slip fails. The last
       32 offsets must drift by less than 0.05 ps a cycle over a settling run of 180 cycles, or no lock
       error is printed.
     - ``tests/test_measure.py`` (a slip in each direction, a drifting tail, garbled input) and
       ``tests/test_loop_bench.py`` (CI). The 180-cycle settling run at the worst seed settled at every
       corner, with a lock error of 9.49, 2.33 and 2.37 ps and a tail drift of -0.0001, -0.0123 and -0.0012
       ps a cycle at tt, ss and ff (``make loop-settling`` of commit c8be45a). Not measured in CI.
   * - R3-7
     - The transistor cycles start 1% off lock, so the offset runs from +22 to -231 ps while the check
       prints 1, and only the mean sign is judged.
     - High
     - Free runs of the whole transistor loop, detector held, read the ring's frequency at the mean VCTRL
       it ran at, and the next preset is that VCTRL moved by the frequency error over Kvco, then by the
       secant; where the seed's ring needs a VCTRL outside the window, the next band is taken, as the band
       search would. The cycles start from the last free run's own preset and take its steps up to the
       detector's release, so REF is placed on its FB edges, 25 ps ahead of the zero-charge offset. Eleven
       cycles run and the last ten are judged: every count, and every cycle's charge on the filter against
       that cycle's error from the loop's own zero-charge offset, in sign and within a factor of two of the
       gain runs' pump gain (an error under 2 ps only bounds the charge). A wrong count exits non-zero.
     - ``tests/test_loop_bench.py`` (CI): free runs corrected from the mean VCTRL, a ring too fast for its
       band moving to the next, the first REF edge placed after an FB edge whose predecessor precedes the
       release, a wrong sign or a doubled gain failing its cycle, the 2 ps floor in both signs, the loop's
       zero-charge offset of known cycles and with a leak. The locked row ``transistor_cycles``: 1 at tt, ss
       and ff (``make loop-cycles`` of commit da9bfa4, seeds 16, 29 and 29). The offsets stay within 22.6, 29.6 and 34.8 ps of REF over the ten cycles. Not measured in
       CI: the free runs and cycles take 17 CPU minutes at tt and 30 at ff.
   * - R3-8
     - Every loop deck sets mismatch to 0, and the static offset is -18.7 ps at tt even so.
     - High
     - The static offset without mismatch was traced to the DN pulse arriving 18 ps after UP and to the
       DN source node floating up. DNB now switches before DN, the switch drivers are doubled and the
       PMOS switches are SLVT. The loop bench ranks 30 fixed seeds by the pump's seed currents and the
       detector's reset width and runs the gain runs at the worst. The slaving amplifier's offset, which
       put the worst seed at -234 ps, was repaired in the pump (R3-4), and every loop deck starts the
       pump and bias from the seed's own operating point. The gain deck's FB pacer window, which stood
       200 ps from FB's edges, was repaired, and the gain and settling decks shorten their step at the
       detector's edges (``chgtol``), so the gain runs run at every corner under a 20 ps limit.
     - Pump bench ``static_offset_ps`` without mismatch (project row, within ±12.5 ps): -0.20, +1.47 and
       -1.10 ps, and ``seed_offset_max_ps`` at the seeds with the dummy node furthest either way
       (project row): -3.11, +5.13 and -3.44 ps at tt, ss and ff (CI). The loop bench's gain runs at the
       worst seed (project row ``worst_seed_offset``, within ±12.5 ps): -7.70 ps at tt (seed 16), +9.39
       ps at ss and +1.89 ps at ff (seed 29) (CI), and ``tests/test_deck_expressions.py`` (CI) holds every
       deck's B-source lines free of the brace slip that had misplaced the FB window. In the whole loop on transistors the loop's own
       zero-charge offset is -7.25, -0.62 and +4.36 ps (``make loop-cycles`` of commit da9bfa4), and the
       settling run's static offset -9.43, +2.07 and +2.28 ps at tt, ss and ff (``make loop-settling`` of
       commit c8be45a).
   * - R3-9
     - The settling run and the behavioural loop share one oscillator table and one ideal divider, so
       the comparison passes on a stand-in.
     - Medium
     - The model proper (Verilog-A ring with the replica pole, XSPICE detector and divider, the pump's
       measured code table, the Verilated logic) with a step limit of 2 ps, and a function that runs it
       from the loop bench's codes, from the VCTRL where its own ring is in lock.
     - ``tests/test_model_equations.py`` (CI): the model ring's lock VCTRL against its quadratic written
       out, and a stalled run's reports. The model bench runs the model proper at every corner (CI), and
       the loop bench compares the model
       proper, fitted at the corner for the preset band with its pump scaled to the gain runs' pump
       gain, with the settling run: ``model_overshoot`` 7.83, 5.37 and 0.38% and ``model_settling`` 3.81,
       2.96 and 4.94% at tt, ss and ff (``make loop-settling`` of commit c8be45a). A preset model run that
       stops advancing is stopped and run again under another step limit (commit 8be2249); in that run
       none stopped. Not measured in CI.
   * - R3-10
     - The ring bench loads the ring with 1 fF and a VBP stand-in, so it runs 0.94% away from the ring
       in the loop.
     - Medium
     - One ring deck (``benches/ring_tuning.sp``) with both buffers, 8 fF on CLKOUT, the divider's first
       cell and the real bias, used by the ring, model, noise, divider and loop benches.
     - The ring bench at every corner and over the box (CI). At the worst seeds the transistor loop's
       first free run read 1.41% (tt, seed 16), 9.18% (ss, seed 29) and 16.95% (ff, seed 29) away
       from the fit, which holds no mismatch (``make loop-cycles`` of commit da9bfa4).
   * - R3-11
     - The spur was measured out of lock and never with mismatch.
     - Medium
     - The spur is taken from the transistor cycles in lock at the worst seed, from VCTRL and from the
       ring's edge phase over the ten judged cycles, and the worse is printed.
     - The locked row ``spur`` (at most -32 dBc): -48.58, -49.76 and -53.06 dBc at tt, ss and ff
       (``make loop-cycles`` of commit da9bfa4). Not measured in CI.
   * - R3-12
     - ``errant_pfd`` repeats one flip-flop six times and one voter six times in 471 lines.
     - Low
     - One flip-flop, one voter and one delay-line subcircuit inside ``errant_pfd.sp``, instantiated for
       each copy.
     - Against the flat netlist at tt with the old pump, the restructured detector gave a reset width of
       93.5 ps against 96.0 ps and a pump gain of 36.1 against 36.6 µA (plain deck, not kept). The pump
       bench prints the present reset width, 77.5 ps at tt (CI).
   * - R3-13
     - Every deck exists only as a string in Python.
     - Low
     - Each deck is a committed file under ``benches/`` with a title line, presets in ``.param`` lines
       and the drivers from ``benches/drivers.inc``. Python writes only fitted tables and presets.
     - Reading the benches.

Review of the doubled loads
---------------------------

A run named "CI" in this table is the ``.ci/run`` of commit 89ec4c1.

The fourth review read the netlists of the ring, replica, bias, pump, detector, buffer and divider, the benches,
the sign-off configurations, the pending list and the logic at the doubled wire load, and confirmed each finding
with short single-block runs (loop gains of the broken ring by AC injection, short ring transients, bias
power-up ramps and seeds) and a profile of the settling run at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The ring's small-signal loop gain at the balanced point is 0.31 at ss with passives at 0.85, band 5,
       VCTRL = 0.15 V and 125 °C, and 0.97 at nominal ss with VBP 41 mV low. The pump can drive VCTRL below
       the window, and a ring that stops at the fast end latches the loop.
     - High
     - SLVT input pair of 192 fins, RVT tail of 160 fins, band switches of four times the fins, and the
       replica scaled with the cell. The control pair has 16 fins and the bank 50 fF fixed with 13 fF steps,
       recentred so that every N lies inside the band that the search picks with 15% of the calibration span
       to spare.
     - The ring margin bench's ``ring_loop_gain`` (at least 4 in every band at VCTRL = 0 V and the window's
       top, VBP at its seed extremes, over the supply, temperature and passive box): at least 9.41, 12.56 and
       6.72 at tt, ss and ff (CI). The ring start bench's locked row ``ring_start``: no seed of 30 stops at
       tt, ss or ff (CI), nor at any crossing (``make crossings``).
   * - R4-2
     - The tail runs in triode, so four inverting common-mode stages make a positive loop of 0.72 at tt and 4.7
       at a low-VBP seed at ff, where the ring holds a static state from alternating outputs.
     - High
     - The tail wide and RVT, so it stays in saturation (tail node 0.14 to 0.41 V) over the VBN range.
     - ``ring_common_mode_gain`` (at most 0.5): at most 0.376 over every corner and box point (CI). ``ring_start`` from alternating outputs, which held the old ring at seed 9 at
       ff. ``make duty-200`` at tt, ss and ff.
   * - R4-3
     - The replica amplifier's pair and tail gates sit on VBP, so its loop gain is 1.35 at ss and its output
       misses VBP by 27 mV.
     - High
     - A two-stage amplifier: an NMOS pair, three high, on a tail current from a resistor of its own, into a
       PMOS mirror whose output drives a PMOS common-source stage onto VBN, with a Miller capacitor and zero
       resistor. VBN is then free of VBP, which the one-stage amplifier's pair could not follow when hot with
       VBP near 0.45 V.
     - ``replica_gain`` (at least 30 dB), ``replica_miss`` (at most 5 mV) and ``replica_phase_margin`` (at least
       60°) over every corner and box point: at least 51.53, 47.35 and 54.08 dB, at most 0.81, 1.38 and 0.68 mV,
       and at least 66.4, 62.3 and 71.9° at tt, ss and ff (CI). The ring start bench's ``ring_start`` reads no
       stopped seed on it (CI).
   * - R4-4
     - VBP is open loop: 0.205 to 0.407 V over corners and passives, with a 30-seed sigma of 21.7 mV at ff.
     - High
     - Every device of the VBP path split into parallel lines, each drawing its own offset.
     - ``vbp_sigma`` (at most 10 mV): at most 8.76 mV over every corner and box point (CI). VDD - VBP spans 0.28 to 0.43 V over the corners, the box and both passive spreads, wider than
       the 0.33 to 0.40 V window, because the copy's current still follows the resistor and VBP's gate drive
       falls when hot. Unmet, in ``signoff/pending``.
   * - R4-5
     - The lock rows are not measured in CI, and not at the doubled loads.
     - High
     - The loop bench runs the settling run and the transistor cycles in CI at every corner, side by side, at
       the worst seed. The settling run stops once it has settled past the model's own settling time (slope
       under 0.05 ps a cycle and two 32-cycle windows within 1 ps), its pacer windows follow the measured
       reset width with a 44 ps sine (277 against 420 points a period in lock at tt, offsets within 0.39 ps),
       and the free runs read the ring's own slope.
     - ``lock_typical``, ``lock_corners``, ``transistor_cycles``, ``spur``, ``power``, ``model_overshoot`` and
       ``model_settling`` met in the CI of commit cd36dbe: lock error 6.24, 7.73 and 2.94 ps, every count 19
       and every judged charge within a factor of two, spur -43.77, -45.66 and -49.17 dBc, 3.571 mW at tt,
       model errors at most 5.63% (overshoot) and 11.27% (settling time). ``make full-loop`` at tt, seed 25,
       settled after 140 cycles at a lock error of 2.17 ps (commit cef01e6).
   * - R4-6
     - CI runs one of two sign-off configurations.
     - Medium
     - One configuration, ``signoff/errant.toml``, at the doubled loads of the one locked limits file.
       ``make check`` runs ``signoff run`` on every configuration in ``signoff/``, and ``make wire-single``
       gives the figures at 0.15 fF.
     - ``.ci/run`` and ``tests/test_signoff_config.py``.
   * - R4-7
     - The worst seed is ranked by a term of 0.3 ps.
     - Medium
     - Each seed's offset is measured by one aligned REF and FB edge on the detector and pump from the seed's
       own operating point, and gain runs follow at the leading seed.
     - ``make seed-check`` (gain runs at all 30 seeds) of commit 3adf668 on the detector before its voted
       drivers: the worst seed by gain runs ranks 1, 1 and 2 by the short runs at tt, ss and ff (correlation
       0.977, 0.995 and 0.987). At ff the bench's seed reads 0.25 ps short of the worst. At ss the old
       ranking had taken seed 25 (+5.29 ps) where seed 9 reads -7.54 ps. The CI of commit cd36dbe runs at
       seeds 25, 9 and 25.
   * - R4-8
     - The detector and pump never run at the crossings.
     - Medium
     - ``make crossings`` runs the ring start, pump and duty benches beside the forcing, divider and ring
       benches.
     - ``make crossings`` of commit ca1c6f1 (README, Crossings).
   * - R4-9
     - The planted driver fault gives 45.5% systematic duty at tt, which passes ``duty_low``.
     - Medium
     - The planted fault is the driver PMOS copied at a third of its fins.
     - Its systematic duty under the fault is 40.70, 34.41 and 43.68% at tt, ss and ff, and ``signoff run``
       catches it at every corner (CI).
   * - R4-10
     - Trim counts off by two, which the bandwidth rows did not see.
     - Medium
     - The model bench takes its bandwidth and phase margin over the four floor and ceiling pairs of the two
       counts, and TRIM_K is re-centred from 956 to 946 sixteenths, which holds every row from 941 to 953.
     - ``bandwidth_low`` and ``bandwidth_high``: 4.183 to 9.833 MHz over the corners (CI of commit cd36dbe),
       with 4.57% of margin left at the low end (tt) and 1.67% at the high end (ff). Under 5%, and exact counts
       would leave only 4.57% and 2.16%, because the pump's seed spread dominates, so a finer count cannot
       bring it to 5% (``signoff/pending``, design/bandwidth_margin). A logic bench case sweeps FB's phase at a
       trim window's start over 16 steps.
   * - R4-11
     - A loop that never locks retries for ever.
     - Medium
     - The third acquisition in a row that gives up since the last write of N or START enters FAIL, with
       LOCK_FAIL in STATUS.
     - Logic bench case with pump code 0: FAIL after exactly three acquisitions, CAL_FAIL 13.04 µs after the
       write (CI of commit cd36dbe). The case fails on the old logic and on a limit of four.
   * - R4-12
     - REF_LOST blind outside lock.
     - Medium
     - A Gray-coded count of REF cycles sampled on FB, armed by EN, sets REF_LOST on the eighth FB edge without
       a REF edge in every state; calibration restarts once REF returns.
     - Logic bench cases with REF stopped in band search, trim and acquisition, and FB at REF/2 and 3 × REF
       with no alarm (CI of commit cd36dbe). Each fails on the old logic or on a mutant.
   * - R4-13
     - CI's CPU with the lock back in it.
     - High
     - The loop bench as above, the model bench's ring table measured in full only where a band can hold an N,
       and a CPU sum in ``.ci/run`` that fails when a bench run prints no CPU.
     - ``.ci/run`` of commit cd36dbe: see the README for its wall and CPU time. The benches still over their
       line are listed as ``cpu/`` rows.
   * - R4-14
     - An output voter node moves a third of the pump, and the pump remembers.
     - High
     - The first stage of each output driver votes the three voter outputs again, so a hit on one voter output
       is outvoted, and the driver stages are four times wider.
     - ``voter_upset`` (at most 10 ps): a 10 fC hit on the worst voter node 1 ps after it falls moves the
       pump by 5.63, 6.24 and -5.70 ps at tt, ss and ff, summed over the hit's cycle and the next (CI of commit
       cd36dbe), against 20.8 ps before. The plan's 5 ps is missed by about 1 ps (``signoff/pending``). No
       recovery tail was seen: after a 25.4 ps hit on the old detector the next cycles moved 0.36, 0.12 and
       0.04 ps. The detector bench that sweeps every storage and voter node is not built yet.

The CI run is the ``.ci/run`` of commit 8be2249 on a clean clone with an empty HOME on an 8-core
machine, which printed the same figures as the ``.ci/run`` of commit 0ac06e9 for the rows that both ran;
the loop bench's ``make loop-cycles`` and ``make loop-settling`` figures are from commit da9bfa4, named
where they are given. ``make crossings`` and the plain decks named above were run
once outside CI.

Review after the lock in CI
---------------------------

The fifth review read the detector, the replica bias, the delay cell and the logic's new states, ran a
clean-clone ``.ci/run`` of commit dfbb48b from an empty HOME on an 8-core machine of this kind, and ran probes
outside CI: a detector upset probe (detector, pump and bias of the pump offset deck, VCTRL held at 0.3 V, ICODE
16, REF and FB aligned, no mismatch, a 10 fC double-exponential hit of 2 and 20 ps, both polarities on 20 nodes
of copy 1 and output driver 0, the pump's net charge of each cycle against the unhit cycles in ps of the full
40 µA pump) with single-hit decks read edge by edge, and ``make full-loop CORNER=ss``. A reading of the
revised plan added P5-1 to P5-5. The fixes of R5-4 and R5-5 are partly built, the others are not built yet,
and each finding stands in ``signoff/pending`` under the row named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - A copy that disagrees at an edge moves the voted edge by 20 to 26 ps. At tt a hit pushing up_q1 up
       150 ps after the REF edge survives the reset, and the output voters, one input held high, end UP
       26.5 ps late. A hit pulling up_q1 low 50 ps after the edge delays the voted UP by 21.6 ps. A hit that
       suppresses copy 1's reset ends UP and DN 25 ps late while the net charge moves 1.6 ps. At ss the Q
       nodes read 25.4 and 28.2 ps.
     - High
     - Not built yet. The voted edges must not follow one copy: buffered and lightly loaded voters, reset
       devices that clear a hit node within the reset pulse, or another structure, chosen by the detector
       bench.
     - The detector bench's ``upset_stretch`` at every corner, with these hits among its cases (not built
       yet, ``design/detector_voted_edges``).
   * - R5-2
     - One hit on a reset voter's output reaches all three copies. At tt a hit pulling reset_dn_b1 low
       50 ps after the REF edge couples through that voter's gates into dn_q1, dn_q2 and dn_q3 while they
       rise, and the voted DN rises 39 ps late (36.9 to 38.7 ps of net charge). At ss reset_dn_b1 and
       reset_up_b1 read 47.8 and 37.2 ps.
     - High
     - Not built yet. No voter node may reach the copies' storage nodes, for example a buffer of its own
       between each copy's output and its voters.
     - The detector bench over every voter node, both polarities (not built yet).
   * - R5-3
     - The planned detector bench would miss both. It hit each node against its state only and read pulse
       widths without the next cycle, while R5-1's worst hit pushes a high node higher before its reset and
       moves the next cycle too. Sixteen times spread evenly over 4 ns put one inside the 250 ps where every
       failing case lies.
     - High
     - Both polarities where the node switches within a hit's tail, 16 times at most 20 ps apart across the
       edges, the pulses and the reset, and both edges of every UP and DN output read over the hit's cycle
       and the next against the same cycles unhit.
     - The detector bench as planned (not built yet, ``bench/detector``).
   * - R5-4
     - CI's budget has no margin. The clean-clone ``.ci/run`` of commit dfbb48b printed every figure of the
       ``.ci/run`` of commit cd36dbe to the digit but took 2536 s for ``make check`` and 222.6 CPU minutes,
       against 1795.8 s and 165.2 CPU minutes there. The settling run at tt stalls at its first setting in
       every run and starts again at 22 ps, on the critical path.
     - High
     - Partly built. The settling run's first setting paces only a narrow window around each edge and runs through
       at tt, ss and ff, the settling and gain decks carry a lean bias generator without the ring load path,
       the ring benches hold the bias generator at its own operating point, and the pump's held seeds start
       from chained nodesets. The loop bench stays over its line of 14 CPU minutes a corner, because the
       settling run takes 11 to 15 CPU minutes and the free runs, transistor cycles and model beside it 7 to
       14 more.
     - The wall and CPU time that ``.ci/run`` prints, in the clean-clone run of commit b0e13eb
       (``cpu/ci_total`` and the other ``cpu/`` rows).
   * - R5-5
     - The lock row at ss misses 10 ps that the transistor ring and divider add. ``make full-loop CORNER=ss``
       of commit dfbb48b at seed 9 settled after 189 cycles at a static offset of -17.71 ps and a lock error of
       18.10 ps, where the settling run at the same seed reads -7.54 and 7.73 ps. FB rises in 20.3 ps (20 to
       80%) against 5.8 ps for REF.
     - High
     - Partly built. Two LVT stages after the divider's first cell now drive FB, which rises in about 6 ps,
       and the settling run's behavioural FB has the divider's duty of one ring cycle. The whole loop's static
       offset is +4.22, -14.29 and +0.29 ps at tt, ss and ff against +5.73, -6.87 and
       +2.71 ps in the settling run at the same seeds, so tt is within 2 ps and ss (7.4 ps) and ff
       (2.4 ps) are not. Short runs place the rest at ss in the operating point: the seed's transistor ring
       runs 3.93% from the fitted table, the whole loop locks 35 mV lower, and gain runs there read -15.04 ps.
       A settling run on the seed's own ring is not built yet.
     - ``make full-loop`` (``ERRANT_WHOLE_LOOP=1 signoff sim``) of commit 3309297 at tt, ss and ff beside the
       settling run of the clean-clone ``.ci/run`` of commit b0e13eb (``design/whole_loop_offset_ss``).
   * - P5-1
     - The planned upset figure was UP minus DN, which a hit that ends both voted pulses late moves by 1.6 ps
       while each pulse stretches 25 ps.
     - High
     - ``upset_stretch_ps`` is the largest lengthening of any of UP0 to UP2 and DN0 to DN2, both edges read;
       the net charge is printed beside it.
     - The detector bench (not built yet).
   * - P5-2
     - The detector bench cost about ten times its line: 640 hits at 5 to 7 CPU s a cycle are 100 to 140 CPU
       minutes a corner.
     - High
     - A cost per cycle measured before the bench is built, and a line of 12 CPU minutes a corner with at most
       two processes.
     - The detector bench's printed CPU time (not built yet).
   * - P5-3
     - The CPU budget was set on the wrong machine and its lines summed to 136 before the detector against a
       target of 130.
     - Medium
     - Every budget is measured in the project's own clean-clone run. The loop bench's line is 14 CPU minutes
       a corner, so the lines add to about 180 with the detector bench, the flow and all four faults.
     - The CPU sum that ``.ci/run`` printed in the clean-clone run of commit b0e13eb, with the loop, ring,
       duty, model and pump benches still over their lines there (``cpu/`` rows).
   * - P5-4
     - ``upset_slips`` needed a result from another bench, which signoff does not pass between benches.
     - Medium
     - The model is fed the largest error that ``upset_stretch`` allows, 20 ps of either sign on UP or DN in
       the hit's cycle and the next.
     - The model bench's ``upset_slips`` (not built yet).
   * - P5-5
     - One copy did not stand for three: the reset voters take q1, q2 and q3 in one order while the output
       voters rotate them, and the clock and stack nodes were not in the hit list.
     - Medium
     - The reset voters' inputs rotate as the output voters' do, or every copy is hit, and the clock and stack
       nodes join the hit list.
     - The detector bench (not built yet).
