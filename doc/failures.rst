Design failures
===============

Each failure met on the way to the first closed loop, with its cause and its fix. All figures are from the
schematic. Where an entry names a bench or a ``.ci/run`` run, the figure comes from it. The other figures
come from plain decks run while each block was designed, which are not kept in the repository.

Ring oscillator
---------------

Ring too fast for the bank
   The first ring, with every band capacitor open, ran at 43 GHz at tt, so switched capacitors alone could
   not bring band 0 down to about 7 GHz. A fixed 57 fF capacitor was added to each output as the bank's
   fixed part.

Corner shift too wide for 16 bands
   With SLVT loads and VBP = 0.4 × VDD the ring moved by -35% and +65% between ss and ff, and no 16-band
   bank covered every N. The loads were changed to LVT devices biased near their zero-temperature-coefficient
   point.

Gain doubled at ff
   With VBP = 0.5 × VDD the ring's relative gain at ff was twice that at ss, and Kvco reached 6.7 GHz/V at
   N = 19. VBP was moved to 0.425 × VDD and the control pair resized, which gives at most 4.82 GHz/V.

No band for N = 18 and 19 at ss
   The first bank left N = 18 and 19 outside every band at ss (margin -42%). The bank was widened and
   recentred from the measured corner tables.

Operating point of a kicked ring
   Starting the ring from an ``.ic`` gave singular-matrix warnings at the operating point, which the bench
   rejects. The ring is now started by a bench current pulse between its outputs, with ``rshunt=1e12``.

Start-up read as frequency
   The first ring bench passed its time bounds in swapped order, so start-up transients were measured as the
   oscillation period. Each point now has its own bounds, and periods are measured after a settling delay.

Replica time constant hidden by the averaging
   The replica loop's time constant read 81 ps whatever the design, because a one-period moving average over
   the running ring limited it. The replica is now stepped on its own with the stages held.

Ring bench over its CPU share
   The first ring bench took 276 s a corner. Three points a band, midpoints only on the bands in use,
   per-point bounds and three measured periods brought it under 120 s.

Detector
--------

Reset delay spread too wide
   Plain LVT and SLVT inverter chains spread 1.53 to 1.75 : 1 between ss and ff, and the wire load widened
   it, which left almost no margin in the 50 to 80 ps window. Ratioed stages (an LVT NMOS against an
   always-on RVT PMOS load) bring the spread to about 1.27 : 1.

Reset delay off centre
   The first sizing gave 74.7 ps at ss and 59.2 ps at ff. A 1-fin NMOS in the first even stage moved it to
   72.2 and 56.7 ps. Weakening the even-stage PMOS made the delay longer, because the rising edge of those
   stages is part of the delay.

No operating point at -40 °C
   The detector's DC operating point ends in NaN at -40 °C with gmin and source stepping alike. Benches of
   the detector alone start from ``uic`` with RSTB held low for the first 0.5 ns.

Buffer and divider
------------------

Charge sharing in the 2/3 cell
   With the clock PMOS on the supply side, the stack node and its wire load shared charge into the sense node
   during the high phase, and the second cell made 24 ps glitches instead of dividing. The clock PMOS now sits
   next to the sense node.

Lost counts at a low input frequency
   With LVT devices, N = 31 at ss failed at 0.6 GHz, because dynamic nodes leak at 125 °C during long clock
   phases. The cell is all RVT, counts at 0.3 GHz and still reaches 13.5 GHz at ss.

No operating point for the divider
   The TSPC nodes have only leakage paths at DC, so the divider's operating point does not converge at tt or
   ff. Every deck that holds the divider starts from ``uic``, with the supplies and the filter given.

Converter latched at 0.1 V input
   The cross-coupled pair had as many fins as the input inverter. The input inverter has 2 fins and the cross
   pair 1-fin RVT devices.

Buffer duty 48.3% at ss
   The output driver had equal NMOS and PMOS fins. A 6n/9p driver after a 2n/3p stage gives 50.0 to 50.3%.

Pump, bias and forcing switches
-------------------------------

Bias amplifier offset
   With an SLVT pair and stacked diode loads, the pair had about 30 mV of drain-source voltage at ss, which
   gave a 12 mV offset and IREF 9% high. An RVT pair, which lifts the tail, with 1-fin stacked loads brings
   the offset to 2.3 mV or less.

Follower starved at the top of the window
   With a 1x tail and a 48-fin pair, the dummy node rose to 0.69 V at ff with code 63 and UP alone on, and
   the PMOS sources collapsed. A 128-fin SLVT pair and a tail that grows with the code hold it.

Follower power
   A tail of 6 fins a code unit drew 312 µA at code 16. Two fins a unit bring the pump to 155 µA.

No operating point at -40 °C in unused bits
   The node between two off devices in each stack had too little conductance to solve at -40 °C. Only the
   rail-side device is now gated by the code, which moved the ss mismatch by less than 1%.

Forcing switches at slow-cold
   A NAND decode stack node and the floating ladder (FORCE low) stopped convergence. The decode is a mux tree
   of transmission gates, and the ladder rests at VSS with no bottom switch.

Disabled bias at -40 °C
   The IREF node was held only by off devices. An IREF pull-down was added.

Disabled pump at -40 °C
   The pump with EN low still has no DC operating point at -40 °C without ``rshunt=1e10``. It converges at
   125 °C and when reached by a transient from the enabled state. This is open.

Gate capacitors dropped
   MOS capacitors on the PMOS bias and on IREF cut the switching kicks from 17 to 4 mV, but gave
   singular-matrix warnings at their inner nodes, so they were left out.

Closed loop
-----------

Lone feedback edge before the first reference edge
   The first behavioural loop ran the detector from time zero, so the first FB edge set DN for 4 ns and
   charged C2 by 0.16 V before REF arrived. The detector is held in reset until half a period before the first
   REF edge.

Control voltage moved by the supply at start
   With ``uic``, C1 and C2 kept their initial charge while VDD rose from 0 V, so VCTRL started 0.7 V above its
   preset. Decks that start from ``uic`` give the supplies in ``.ic`` too.

Settling run held to a 2 ps step
   ngspice takes the print step as its largest time step when none is given, so the first settling run crept
   along at 2 ps and took 5.8 s a nanosecond. An oscillator made of XSPICE events added a forced step at every
   ring edge. The ring and divider are now one analog phase integrator at f/N, and the step limit is given
   separately.

Transistor ring away from its fit
   The first transistor run ran 1.35% slow in its first cycle, because the bias generator set VBP at 0.430 of
   VDD while the ring was fitted with 0.425. The bias divider now gives 0.425, and the ring runs 0.8 to 1.3%
   fast instead, because the fit loads each output with 1 fF where the loop has two buffers. This is open.

Behavioural loop against the settling run
   With the ideal pump current (ICODE x 2.5 µA), the behavioural loop's overshoot and settling time were 21%
   and 20% away from the settling run at tt. The loop bench now fits the detector and pump gain at the preset
   VCTRL (38.5 µA at code 17 at tt). That brings the overshoot within 20% at every corner, but the settling
   time is still 22.2% off at tt and 21.0% at ff in the ``.ci/run`` run of commit db05488. This is open.

Newton stalls at a REF edge under a long step
   With a 5 ps or longer step limit, the settling run stopped with "Timestep too small" just after a REF edge,
   at a time that moved with the integration method and the source shape. A 3 ps limit ran a 110 ns test at tt
   through, and the bench repeats a run once at half the step limit if ngspice stops this way.
