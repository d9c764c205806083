Design failures
===============

Each failure met on the way to the first closed loop, with its cause and its fix. Figures are from the
schematic benches named in each entry.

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
