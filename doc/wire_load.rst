Doubled wire loads
==================

ASAP7 analog is never drawn, so ERRANT has no layout to extract. In its place every local wire load is
doubled, from 0.15 fF to 0.3 fF, and the sign-off runs at the doubled loads: ``signoff/errant.toml`` includes
the locked limits file at 0.3 fF and is the one sign-off configuration. ``make wire-single`` runs every bench
at every corner with ``--at cwire=1.5e-16`` and collects the figures at 0.15 fF into
``doc/wire_load/figures_0p15.csv``.

The margins table is of the redesigned ring core with its one-stage replica amplifier: its 0.15 fF column is
from ``make wire-single`` of commit e2e4856 and its 0.3 fF column from the ``.ci/run`` of commit 6ad11c3, with
the same circuits. The two-stage replica amplifier of commit 3b84292 came later and has not been run at
0.15 fF. The large moves on the redesigned core and their causes follow the table of margins. The causes, the
whole-loop runs and the duty section further down are of the ring core before its redesign (commit c8be45a at
0.15 fF and 655dc77 at 0.3 fF).

Every figure here is from the schematic (hand-written netlists of ASAP7 devices with the estimated wire
loads), except the rows that the model bench prints (bandwidth, phase margin, lock time, jitter), which are
from the behavioural model fitted to the schematic at that corner. Nothing is extracted.

Margins
-------

The table gives every row of the specification and of the project at each corner at both loads, with its
margin to the nearer limit (positive inside) and the move. The divider's highest input frequency, the detector's
reset width and the buffer's systematic duty follow the rows. "Over a tenth" marks a move larger than a tenth
of the margin at 0.15 fF. A row that no bench measures in CI reads "not run".

Three entries of the 0.15 fF column need a word. The divider bench's sweep stops at 1.94 times the fastest band,
so 1.937 is the sweep's end and the divider's moves are not moves of the divider. The duty bench at ff and
0.15 fF stopped when two of its 32 cases collapsed the time step as the first CKDIV edge reached the first 2/3
cell (seed 19, 30 ps into the probe, at 6 ps and again at 3 ps), so duty has no figure there in this table.
The duty bench of commit d8dc753 runs only a collapsed run again at the half step, and on the same circuits it
gives 47.69 to 51.64% at ff and 0.15 fF (systematic 49.99%) against 47.35 to 51.63% (49.81%) at 0.3 fF in
its run of commit 8f10215, a move of 0.35 points at the low end, over a tenth of its 2.69-point margin. The
same bench at ff and 0.15 fF with only ``errant_buffer`` doubled (``sim/wire_isolate.py`` on commit d8dc753)
gives 47.34%, so the buffer's own nets make the whole move, as at tt and ss.
The logic bench has no corner and no wire load, so ``make wire-single`` does not run it.

Moves over a tenth of the margin on that core, with the runs that isolate them, are listed below. Each run is one bench
at one corner at 0.15 fF with only the named netlists' wire loads doubled (``python3 sim/wire_isolate.py BENCH
CORNER FILE ...`` on commit eee255e, the same circuits), set against the two columns of the table.

.. list-table::
   :header-rows: 1

   * - Move
     - Run that isolates it
     - Result
     - Cause
   * - Band margin at ss: 25.00 to 22.43% (also the ss box point at 125 °C and 0.665 V), and at the ss box
       points at -40 °C and 0.665 V (26.99 to 29.55%) and 125 °C and 0.735 V (26.92 to 29.13%)
     - Ring bench at ss with its box, ``errant_delay_cell``, ``errant_vco`` and ``errant_replica_bias``
       doubled
     - 22.81, 29.24 and 28.82%
     - The ring's own nets, 2.19 of the 2.57 points, 2.25 of the 2.56 and 1.90 of the 2.21: they slow the bands
       by different amounts, which moves the band edges against N × 250 MHz.
   * - Lowest duty at tt: 47.51 to 47.01%
     - Duty bench at tt, ``errant_buffer`` doubled; the ring group doubled
     - 47.09%; 47.51%
     - The buffer's own nets, 0.42 of the 0.50 points. The ring's nets move nothing.
   * - Lowest duty at ss: 47.12 to 46.62%
     - Duty bench at ss, ``errant_buffer`` doubled
     - 46.62%
     - The buffer's own nets, the whole move.
   * - Worst seed's zero-charge offset at ss: +4.20 to +5.22 ps, and the extreme seed's static offset at ss:
       +5.87 to +6.70 ps
     - Loop bench and pump bench at ss, ``errant_pfd`` and ``errant_cp`` doubled
     - +5.81 ps; +6.97 ps
     - The detector's and the pump's nets, more than the whole moves (+1.61 against +1.02 ps and +1.10 against
       +0.83 ps); the bias and the drivers' nets take some back.
   * - Lock time at ss: 3.608 to 3.360 µs
     - Model bench at ss, the ring group doubled
     - 3.360 µs
     - The ring's nets, through the ring tables: the lock time falls on the sequencer's count windows, so a small
       move of the fitted ring moves it by one window.
   * - Jitter at tt: 3.024 to 2.926 ps
     - Model bench at tt, the ring group doubled
     - 2.859 ps
     - The ring's nets, through the ring's impulse sensitivity and the fitted tables; the other nets take back
       0.07 ps.

The table is generated by ``sim/wire_table.py`` from ``doc/wire_load/figures_0p15.csv`` and
``doc/wire_load/figures_0p30.csv``, which the same script collected from the run folders of ``make wire-single``
and of the ``.ci/run``.

.. include:: wire_load_table.rst

Causes of the large moves of the earlier core
---------------------------------------------

Each cause comes from a run of one bench at one corner at 0.15 fF in which only the named netlists' wire loads
are doubled (``python3 sim/wire_isolate.py BENCH CORNER FILE ...`` on a clean tree of commit c65a07d, TRIM_K
990), set against the same bench at both loads in the ``signoff run`` of commit c65a07d (0.3 fF, TRIM_K 990)
and in the 0.15 fF column.

.. list-table::
   :header-rows: 1

   * - Move
     - Run that isolates it
     - Result
     - Cause
   * - Band margin: tt 23.12 to 26.21%, ss 21.25 to 18.71%, and the box rows (tt at 125 °C and 0.665 V 22.51
       to 18.14%)
     - Ring bench at tt and ss, wire loads of ``errant_delay_cell``, ``errant_vco`` and
       ``errant_replica_bias`` doubled
     - tt 25.83%, ss 19.06%; over the box at tt 24.47, 34.12, 18.69 and 23.50% (-40 °C at 0.665 and
       0.735 V, 125 °C at 0.665 and 0.735 V), at ss 20.93, 24.89, 19.06 and 25.69%
     - The ring's own nets. They slow the bands by different amounts, which moves the band edges against
       N x 250 MHz. They account for 2.71 of the 3.09 points at tt and 2.19 of the 2.54 at ss, and for
       -2.31, +2.24, -3.82 and -3.16 of the box moves at tt (-2.79, +2.57, -4.37 and -3.33) and -0.79 and
       +4.59 of the moves at ss at -40 °C and 0.665 V and at 125 °C and 0.735 V (-1.39 and +5.25).
   * - Highest bandwidth at ff: 9.938 to 10.119 MHz at TRIM_K 990, with N = 18 in band 8 taking ICODE 21
     - Model bench at ff: the ring group above; the ring group with both buffers, the bias, the first divider
       cell and the ring deck's own nets; the pump, detector, forcing switches and the model bench's
       detector and forcing decks; the pump alone; the ring deck and buffers alone
     - 9.943, 10.119, 9.938, 9.938 and 9.937 MHz
     - The ring deck's nets together (ring, buffers, bias and divider input), through the ring tables. They
       round the trim's code for N = 18 in band 8 up from 20 to 21, a step of about 5%. None of the groups
       alone moves it. TRIM_K 956 then holds every row (``doc/failures.rst``, Bandwidth over 10 MHz at ff).
   * - Lowest bandwidth: tt 4.09 to 4.351 MHz, ss 4.354 to 4.362 MHz and ff 4.213 to 4.284 MHz at TRIM_K 990,
       then 4.148, 4.214 and 4.284 MHz at tt, ss and ff at TRIM_K 956
     - Model bench at ff, the same groups; at tt and ss, the ring deck's group
     - ff 4.273, 4.284, 4.213, 4.213 and 4.220 MHz; tt 4.351 MHz, ss 4.362 MHz
     - The ring deck's nets together, all of the move at every corner.
   * - Highest bandwidth at tt and ss: 8.979 to 8.591 and 9.202 to 8.839 MHz at TRIM_K 990, then 8.243 and
       8.839 MHz at TRIM_K 956
     - Model bench at tt and ss, the ring deck's group
     - 8.591 and 8.839 MHz
     - The ring deck's nets together, all of the move at TRIM_K 990. The rest is the trim's new constant.
   * - Divider's highest input over the fastest band: 1.937 to 1.749, 1.815 and 1.603 at tt, ss and ff
       (16.12 to 14.37 GHz at tt)
     - Divider bench at tt, wire loads of ``errant_div23`` doubled
     - 15.14 GHz
     - With the ring deck's group (which holds the 2/3 cell and its buffer) doubled, 14.94 GHz and 1.819. The
       2/3 cell's own nets give about half of the 1.75 GHz at tt, the ring deck's group 1.18 GHz, and the rest
       comes from nets outside that group, not isolated further. The moves at ss and ff were not isolated.
   * - Detector reset width: 77.5 to 97.4 ps at tt, 87.8 to 113.2 ps at ss
     - Pump bench at tt, wire loads of ``errant_pfd`` doubled
     - 98.0 ps
     - The detector's own nets (its flip-flops, voters and reset delay line), all of the move.
   * - Random jitter at ss, against the 3 ps stretch goal: 2.816 to 2.864 ps (2.831 ps at TRIM_K 990)
     - Model bench at ss, the ring deck's group
     - 2.815 ps
     - Not from the ring deck's nets. The rest of the move, 0.015 ps from the other nets and 0.033 ps with the
       trim's new constant, was not isolated further. The stretch row gates nothing.
   * - Worst seed's zero-charge offset at tt: -7.70 to -8.57 ps (seed 16 at both loads)
     - Loop bench at tt, wire loads of ``errant_pfd`` doubled
     - Seed 29 is the worst there, at +0.55 ps, with a reset width of 101.1 ps
     - Not isolated. The detector's nets alone change the ranking of the seeds, so the move of seed 16's
       offset comes from the detector and the pump's nets together, which were not run as a group.

Whole loop at the doubled loads
-------------------------------

``make full-loop CORNER=...`` runs the specification's closed loop itself: ``errant_top`` on transistors at
N = 19, no mismatch, 100 reference cycles with the 400 ps reference step from the fourth, outside CI. The
first runs, of commit 9373171, started from the fitted preset. The transistor ring ran 1.71% (tt) and 1.35%
(ss) slower there than the fit, which adds a frequency step, and after 100 cycles neither tail had settled (tt:
largest offset over the last 32 cycles 12.53 ps, drifting 0.65 ps a cycle; ss: 53.72 ps, drifting 1.48 ps a
cycle). At ff the run stopped under a 4.2 ps step limit at 17.3 ns and, under 2 ps, had not finished when the
loop bench's 170-minute limit stopped it. The preset is now corrected by free runs, as for the transistor
cycles, before the 100 cycles. Those runs are of commit c65a07d with the correction of commit 655dc77 (the
same ``benches/loop.py``), at the doubled loads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - Transistor ring against the fit at the preset (%)
     - -1.26
     - -1.10
     -
   * - Free runs, last one's frequency error (%)
     - 2, -0.437
     - 2, -0.239
     -
   * - Largest offset over the last 32 of 100 cycles (ps)
     - 10.91
     - 9.07
     - 25 (once settled)
   * - Tail drift over the last 32 cycles (ps a cycle)
     - -0.27
     - -0.42
     - under 0.05 to print a lock error
   * - Static offset, mean of the last 32 cycles (ps)
     - -7.91
     - +1.10
     -
   * - Reference spur, CLKOUT edge phase / VCTRL (dBc)
     - -47.65 / -77.14
     - -47.24 / -73.69
     - -32
   * - Power over the last 32 cycles (mW)
     - 3.99
     - 2.57
     - 20 at tt
   * - CPU (s)
     - 5714
     - 5454
     -

Neither tail had settled after 100 cycles: the offsets overshot to 44.4 ps (tt) and 41.6 ps (ss) after the
step and were still drifting by -0.27 and -0.42 ps a cycle, so no lock error is printed, although every
offset of the last 32 cycles lies within 10.9 ps (tt) and 9.1 ps (ss) of REF. The free runs stopped with the
ring 0.44% and 0.24% slow. ff was not run again.


Duty
----

The duty bench did not exist before the switch. Its 0.15 fF figures are from runs of the same bench before
commit 655dc77 (``signoff sim`` of the duty bench at each corner with ``--at cwire=1.5e-16``):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.15 fF: lowest / highest of 30 seeds (%)
     - 0.3 fF (``.ci/run`` of commit 655dc77)
     - Without mismatch, 0.15 / 0.3 fF (%)
   * - tt
     - 48.46 / 51.66
     - 48.57 / 51.82
     - 50.16 / 50.01
   * - ss
     - 48.60 / 52.56
     - 48.53 / 52.67
     - 50.28 / 50.08
   * - ff
     - no figure (seeds 9 and 17 stop)
     - no figure (seed 17 stops)
     - 50.11 / 49.99

The moves are 0.07 to 0.16 points, each under a tenth of its margin, and the duty without mismatch holds
within 0.3 points of 50% at both loads. At ff the duty rows have no figure, because the ring of a seed stops
near its lock point (``design/ring_stops_at_seed`` in ``signoff/pending``).
