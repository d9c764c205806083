Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults that they could show. A second reading of the plan and the
specification added the cases R2-1 to R2-3. Each finding is listed with its failing case, its severity, the fix
and the test or run that covers it. "Not built yet" means that the part which carries the fix, or the
check that covers it, does not exist yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With VCTRL biasing the whole symmetric load, a band spans 52 to 150% and Kvco reaches 8 to
       24 GHz/V, so at N = 10 the trim clamps and fc is 11.3 MHz.
     - High
     - A load pair at a fixed bias (VBP) carries about 70% of the cell current beside the VCTRL pair.
     - Ring bench: ``kvco_min_ghz_per_v`` and ``kvco_max_ghz_per_v`` at every N's lock point, every corner.
       The model's bandwidth rows are not built yet.
   * - DR-2
     - 1.9 to 6.4 GHz at tt leaves N = 19 without a band at ss, and the lowest band edge 4.3% of a span
       from N = 10 at ff.
     - High
     - 1.8 to 7.0 GHz at tt in 16 bands. The divider counts to 1.2 times the fastest band.
     - Ring bench ``band_margin_pct``: 27.2, 18.7 and 34.7% at tt, ss and ff. The ring measured -27% at ss
       and +55% at ff, more than the planned ±30%, so the bank spans 1.46 to 7.48 GHz at tt. The crossings
       (slow-cold, fast-hot at low supply) and a divider bench of its highest input frequency are not built
       yet.
   * - DR-3
     - With 8 µA pump steps the codes in use are 2 to 17, so one step is 6 to 50% and fc leaves
       4 to 10 MHz after rounding.
     - High
     - Icp = ICODE × 2.5 µA with a 6-bit code clamped to 8..63, one fractional bit before rounding, and
       VCALHI − VCALLO of at least 0.2 V.
     - The pump carries the 6-bit code (``errant_cp``). The model's bandwidth rows and the logic case are
       not built yet.
   * - DR-4
     - At ss, the half-period sampling delay and a 100 MHz replica pole leave 44° of phase margin.
     - High
     - C2 = 1.0 pF, a replica-bias loop of at least 200 MHz, both terms in the model's equations.
     - ``errant_filter`` carries C2 = 1.0 pF. The ring bench steps VCTRL by 20 mV and fits the replica
       pole: 1253, 989 and 1460 MHz at tt, ss and ff. The loop bench runs at ss against the behavioural
       loop. The phase-margin row and the pole in the model's equations are not built yet.
   * - DR-5
     - The count window closes on the REF edge that the locked FB edge sits on, so counts read 63 to 65
       at random and loss of lock fires in lock.
     - High
     - The window opens and closes on the falling REF edge and reaches the FB domain through two
       flip-flops.
     - Not built yet (logic).
   * - DR-6
     - With REF stopped, LOCK holds 1 while the ring falls about 17%.
     - Medium
     - An FB-clocked watchdog clears LOCK and sets a sticky REF_LOST.
     - Not built yet (logic).
   * - DR-7
     - With every band slow, the search ends at band 0 and the loop is released with no status.
     - High
     - After the trim, 16N must lie between the two counts by a tenth of their difference and neither may
       be zero, or CAL_FAIL is set with the loop held at VMID.
     - Not built yet (logic).
   * - DR-8
     - A forcing path of several kΩ leaves VCTRL 68 to 203 mV short in the first band window, so ICODE
       is 1.4 to 3.5 times too large.
     - High
     - Ladder and switch at most 1 kΩ at mid-rail at ss and at the slow-cold crossing, and a settling
       wait after the first forcing.
     - ``errant_calswitch`` and the ladder in ``errant_bias`` are sized for it. The transistor bench of the
       forcing path with the sequencer's timing is not built yet.
   * - DR-9
     - With C1 and C2 returned to VSS, a 10 mV supply step moves the output by 207 ps at N = 19.
     - Medium
     - C1 and C2 return to VDD and the forcing voltages are ratios of VDD.
     - ``errant_filter`` returns both capacitors to VDD. The ring bench prints the supply pushing, 18 MHz/mV
       at tt, because VBP is a fixed fraction of VDD and the swing moves with the supply. That part of the
       case is still open. The supply step in the model and on the transistor loop is not built yet.
   * - DR-10
     - A differential-pair converter and the ring's offsets give 5.2 to 7.1% duty error with the
       systematic part.
     - High
     - Each ring phase is AC-coupled into a resistively self-biased inverter, the phases are merged by weak
       cross-coupled inverters, and the systematic error is held to 1.5%.
     - ``errant_buffer`` has that structure. The duty bench (30 seeds at every corner) is not built yet.
   * - DR-11
     - 24 storage nodes at 16 times each with a recovery cycle is 60 to 85 core-minutes a corner.
     - Medium
     - One transient a node with its 16 hits, PWL sources, a checked step limit and at most two processes
       a corner.
     - Not built yet (detector bench).
   * - DR-12
     - An upset in BAND[3] moves the band by eight codes and the clock is lost until reset.
     - Low
     - None within the specification. Voted calibration registers are a later mode.
     - Not built yet (model case and datasheet entry).
   * - R2-1
     - N is an APB register, so calibration at reset release runs for the default N, and a later write of
       N leaves the band and the trim for the old one. The response to loss of lock is undefined.
     - High
     - The sequencer latches N for each calibration and restarts at the band search on a write of N or a
       start bit. Loss of lock restarts calibration. A write is tested in each sequencer state.
     - Not built yet (logic).
   * - R2-2
     - The band search rejects a band whose count reads 65 at some phases and keeps one 8% slow, whose
       trim then fails the 16N check although the rejected band was 0.3% off.
     - High
     - The search stores each band's count and keeps the band whose count is nearest 64. Half a band step
       plus the count error must fit inside the trim check's limits.
     - Not built yet (logic).
   * - R2-3
     - At ICODE 16 a single binary source with gm/I near 10 per volt moves about 14% (1 sigma) with
       mismatch, which the gain trim cannot see, so a 2-sigma part can leave 4 to 10 MHz.
     - Medium
     - Fixed-seed mismatch on the bias and pump, the lowest and highest currents used in the bandwidth and
       phase-margin figures, and mirror mismatch as its own budget term.
     - The case holds, and is worse than stated. ``make pump-mismatch CORNER=tt`` (30 seeds of
       ``errant_bias`` with ``errant_cp``, ICODE 16, VCTRL 0.3 V, schematic) gives a sigma of 25.7% on the
       UP current and 30.6% on DN, from 19.7 to 62.8 µA against 40 µA nominal. The mirrors must be
       redesigned for a larger overdrive before the bandwidth rows can hold. Still open, listed in
       ``signoff/pending``.
