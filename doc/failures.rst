Design failures
===============

Each failure met in the design, with its cause and its fix. All figures are from the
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

Load bias followed the supply
   With VBP = 0.425 × VDD from a divider, the ring bench measured 18.2, 12.3 and 20.8 MHz/mV of pushing at
   tt, ss and ff, because the fixed load's gate drive is a share of VDD. VBP now comes from a diode copy of
   the fixed load, so VBP is VDD less a gate drive set by a current.

No band for N = 17 to 19 at slow-cold
   At ss, -40 °C and 0.665 V band 0 reached only 4.21 GHz and ``band_margin_box`` read -46.9%, since the LVT
   loads at a fixed share of VDD lose current when cold. With the diode copy fed by a current that rises
   when cold, the same combination reads 23.1% (``signoff sim signoff/errant.toml ring --corner ss --at
   temp=-40 --at vdd=0.665``).

Constant-gm reference made the ring follow temperature
   A constant-gm reference feeding the diode copy ran the ring at 3.45 GHz at -40 °C and 5.20 GHz at
   125 °C at ss (band 2, VCTRL = 0.28 V), because its current rises with temperature. Its mirror drains
   also moved the gate drive by 0.3 mV per mV of VDD (4 to 22 MHz/mV of pushing). A threshold-referenced
   current, Vgs/R, replaced it. That current rises when cold, which offsets the larger swing of the loads.

Pushing left by the ring itself
   With an ideal VBP held 0.416 V below VDD, the ring still rose by 0.04% a mV (2.45 MHz/mV at 6 GHz, tt).
   At ss, -40 °C and 0.665 V the bench read 3.48 MHz/mV. Three-high mirrors in the reference and a 300 kΩ
   resistor from VDD into its resistor node, which lowers the current slightly as VDD rises, bring the
   bench's pushing to 0.10 to 2.51 MHz/mV over the three corners and the twelve box combinations.

Ring deck with the divider cell
   With the 2/3 cell on the second buffer the operating point failed at 125 °C under a 1 nS shunt, and trap
   integration collapsed the step at band 14 at tt. The deck uses a 10 nS shunt with source stepping, gear
   with ``trtol=1``, and a step of at most 5 ps, because the buffers' latch otherwise flips within one step
   and stops the run. Gear reads 0.25% below trap on band 2 at tt. Source stepping alone still failed once
   at ss, -40 °C and 0.735 V (band 8), so a failed operating point is run again with ten gmin steps first.

Ring stopped at low VCTRL and by a common-mode latch
   The ring's small-signal loop gain at the balanced point was 0.31 at ss with passives at 0.85, band 5,
   VCTRL = 0.15 V and 125 °C, because the 72-fin LVT pair had 5.3 mS against 2.7 mS of load and 1.2 mS of
   band-switch loss. The tail ran in triode (Vds 0.13 to 0.15 V), so four inverting common-mode stages made a
   positive loop of up to 22 over the box, and at a low-VBP seed at ff the ring held a static state from
   alternating outputs. The ring start bench stopped 2, 29 and 1 of 30 seeds at tt, ss and ff on that ring.
   The input pair is now SLVT with 192 fins, the tail RVT with 160 fins and held in saturation, and the band
   switches have four times the fins. The smallest loop gain over every band, both VCTRL ends, the VBP seed
   extremes and the box is then at least 13.6, the common-mode gain at most 0.16, and no seed stops.

Replica amplifier without gain
   The replica amplifier's pair and tail gates both sat on VBP, so VBN could not rise much above VBP plus one
   gate drive, and its loop gain was 1.35 at ss with a 27 mV miss of VBP. The amplifier now has an NMOS pair
   on a tail current of its own from a resistor. A single-device pair gave 22 to 27 dB at 125 °C, a
   three-high pair with a two-high mirror 34 to 39 dB at the corners. A PMOS pair beside it, tried for the
   high-VBP corners, loaded VBN through its mirror and gave 11 to 31 dB.

Gain at ff and 125 °C
   With a 96-fin SLVT input pair the loop gain was 2.0 to 2.9 at ff, 125 °C, passives 0.85, band 5 and
   VCTRL = 0 V. The 192-fin pair gives 12 or more there.

VBP spread over seeds
   The 2-fin diode copy on a Vgs/R current gave a 30-seed VBP sigma of 17 to 24 mV. Splitting the copy and its
   sink alone still left 8 to 12 mV, because the reference's sense device (4.5 mV) and PMOS diode stack (4.0 mV)
   dominated. With every device of the VBP path split into parallel lines, each drawing its own offset, the
   sigma is 6 to 9 mV.

VBP reference short of headroom
   Reference stacks of 1-fin lines left the follower's drain 6 mV above its source at ss, -40 °C and 0.665 V,
   so VBP moved 0.24 mV a mV of VDD and the pushing reached 9.3 MHz/mV (tt) at -40 °C and 0.665 V. Stacks
   of 2-fin lines in parallel brought VBP's slope to 0.09 mV a mV at most.

Copy in weak inversion
   An 8 to 32-fin copy narrowed the spread of VBP with the passives but let VDD - VBP fall by 90 mV from -40
   to 125 °C.

Band span smaller than the band step
   With the new core and a 30 fF bank with 16 fF steps, a band at ss and 125 °C spanned a ratio of 1.15 against
   a step of 1.2 to 1.27, so N = 16 fell between bands (-9.3%). With 10 fF steps, ff at 125 °C missed N = 10,
   because the new ring speeds up with temperature. A 50 fF bank with 12 fF steps met the band margin (13.67%
   at ss), but its steps at the fast end (1.12 to 1.16 at ss) still exceeded a band's span between the trim
   voltages (about 1.14), so the gain trim failed calibration at ss for N = 16 in the model bench. The control
   pair now has 16 fins in place of 10, which widens every band at ss and 125 °C, and the band steps are 13 fF,
   so band 15 still reaches 2.5 GHz at ff, 125 °C and 0.735 V. Every N then lies inside the band that the
   search picks with at least 15.1% of the calibration span to spare (ss, N = 17), and no N fails calibration
   in the model bench. A sweep over every target frequency finds 12.9% at 4.23 GHz at ss, between two N. A
   60 fF fixed capacitor lost N = 19 at ss, -40 °C and 0.665 V, and a 24-fin pair, with 24.5% to spare, raised
   Kvco at ff, where ICODE already sits at 8 to 10.

VBP copy from the reference's own diode
   Making the reference's PMOS diode the load copy (eight 1-fin lines, 21 device lines for the VBP path in all)
   gave a VBP sigma of 4.3 to 5.1 mV and VDD - VBP of 0.325 to 0.432 V in the bias operating points, but the
   ring bench's operating point failed at ff and -40 °C with VBP's copy node at no value, and the larger gate
   drive when hot made band 15 15% faster at ff, 125 °C and 0.735 V, so N = 10 lost its band. It was not kept.

Replica pair out of headroom when hot
   With the three-high NMOS pair driving VBN directly, the replica's loop gain fell to 24.2 dB at tt and
   14.49 dB at ff at 125 °C, 0.735 V and resistors at 1.15, with misses of 7.05 and 22.23 mV, because a weak
   load then needs a low VBN while VBP, the pair's input, sits near 0.45 V, and the pair whose drain was VBN
   left saturation. A PMOS pair fails the other way, cold with VBP near 0.23 V and VBN high. The amplifier now
   has two stages: the pair into a PMOS mirror, whose output drives a PMOS common-source stage onto VBN with an
   NMOS sink, so the pair's drains sit one gate drive below VDD whatever VBN needs. The ring margin bench then
   reads 47 to 67 dB and at most 1.38 mV over every corner and box point.

Miller amplifier slow to start
   With a 200 fF Miller capacitor charged by a 40 µA tail and the first stage's output held at VDD while
   disabled, VBN fell below 0 V when EN rose and then crept for several nanoseconds, and the ring start bench
   stopped four seeds at tt. The first stage's output is now held low and the second stage cut from VDD while
   disabled, the capacitor is 120 fF with a second stage at four times the reference, and a 20 fF capacitor
   from EN into a 25 kΩ resistor adds tail current for under a nanosecond after EN rises. Without that boost
   one seed at ss still had a 7% period spread.

Zero resistor caught between hot and cold
   With a 40 µA second stage and 100 fF, a 4 kΩ zero resistor gave 29° of phase margin at ff, -40 °C, 0.735 V
   and resistors at 1.15, where the gain above the zero stayed over one to 9 GHz, and 2.5 kΩ gave 47.5° at
   ss, 125 °C, 0.665 V and passives at 0.85, where it nears 1/gm of the second stage. At four times the
   reference the second stage's 1/gm falls, and 1.5 kΩ holds 62° or more over the box.

Single-stage amplifier with both pair currents mirrored
   A symmetrical single stage, each pair current mirrored onto VBN, kept 73 to 95° of phase margin but gave
   24 to 27 dB at ss, 125 °C, 0.665 V and resistors at 0.85, where the output PMOS stack has 0.17 V below VDD.
   It was not kept.

Mirror degeneration for noise
   3 kΩ in the mirror's sources cut VBN's noise by 5% but put the mirror's diode 60 mV below its output, and
   the miss reached 5.83 mV at ff, 125 °C, 0.735 V and resistors at 1.15. An LVT second stage to rebalance it
   raised the ring's common-mode gain to 0.707 at ff and -40 °C, and a 24-fin second stage cut the phase
   margin to 41°. The tail at 2.5 times the reference lowers the noise instead.

Replica phase margin read without the load
   The ring margin bench breaks the replica loop at VBN and leaves the tails' gates on the sense side, so the
   amplifier side of the break carried no load and a phase margin read there was wrong, though the gain at
   100 Hz is not. A second deck of the bench puts a copy of the tail gates, five self-balanced delay cells, on
   the amplifier side and reads the phase margin at unity gain.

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

Short steps everywhere for a few edges
   The kit's OSDI devices do not shorten the time step where they switch, so the 3 ps limit that the detector
   needs held over the whole 4 ns cycle, and the settling run took 17 ms a time point and 5.7 s a nanosecond
   at tt. A 6 or 12 ps limit failed again at the first REF edge. The decks now drive a 1 pF capacitor with a
   22 ps sine inside a window around each REF and FB edge, whose truncation error holds the step near 2 ps
   there, under a 20 ps limit elsewhere. On twelve cycles at tt this took 179 s against 298 s, with every
   offset within 0.15 ps of the 3 ps run.

Worst seed drawn on other devices
   ngspice draws the mismatch of each device line in instance order, so a seed gives a device the same offset
   only in decks that instantiate the blocks in the same order. The pump current deck draws the bias and the
   pump first, while the first loop decks drew the detector first. Seed 16, ranked worst at tt with a
   predicted static offset of -41.9 ps, had a zero-charge offset of -9.5 ps in the loop's own gain runs. The
   loop decks and ``errant_top`` now put the bias first and the pump next.

Resumed settling run out of lock
   A settling run resumed from the VCTRL and VZ of the last run, with FB placed at the last offset, met its
   first REF edge with a 21 mV drop of VCTRL at tt (an UP pulse of about 480 ps) and drifted 1.7 ns away in 40
   cycles. A drifting tail is now run again from the preset with 40 more cycles.

Transistor ring held by VBP at start
   With the diode-copy bias, the whole-loop deck started from ``uic`` had VBP on its 20 pF at VDD, and the
   ring stopped within 0.5 ns with OUTP and OUTN both near 0.59 V at tt, while the two buffers toggled on
   their own. An operating point of the bias alone now gives VBP (0.304 V at tt, 0.277 V at seed 16), and
   the deck starts from it. The ring then ran at 4.536 GHz where the ring fit gives 4.75 GHz.

Gain runs measured before the pump had settled
   At ss the gain runs of seed 16 gave -19.4 and -10.6 fC a cycle at FB 100 ps late and early, a zero-charge
   offset of -338 ps. The deck starts from ``uic``, and the charge at 100 ps late was -39.2, -25.6 and -20.6 fC
   in cycles 1 to 3 while the pump's dummy node rose toward its level. The deck now runs six cycles and takes
   the last one, and the bench prints the change from the cycle before (under 0.1 fC at tt and ss). The trend
   of those three cycles still ends near -18 fC, so most of that offset belongs to the seed, whose dummy node
   sits 188 mV below VCTRL.

Seed ranking blind to the slaving amplifier's offset
   The worst seed is ranked by the pump's DC currents, which are read with the dummy node held at VCTRL. With
   the slaved pump these spread only -2.6 to +1.8 ps at tt, yet the gain runs at the ranked seeds gave a
   zero-charge offset of -102 ps (tt, seed 11) and +65 ps (ss, seed 5). The sign follows the dummy node's own
   offset from VCTRL at those seeds (-46 and +60 mV), so the ranking must use that offset or the gain runs
   themselves. The later ranking by the UP against DN term with one 65 ps reset width (a sigma of 0.15 to
   0.27 ps) still took seed 25 at ss (+5.29 ps in its gain runs) where seed 9 reads -7.54 ps. The seeds are
   now ranked by one aligned REF and FB edge on the detector and pump at each seed, from its own operating
   point, and ``make seed-check`` of commit 3adf668 found the worst seed by gain runs ranked 1, 1 and 2 at tt,
   ss and ff.

Settling run at ff stops at a REF edge
   At ff the ranked seed 20 has its dummy node 209 mV below VCTRL and a zero-charge offset of -424 ps in the
   gain runs (-21.0 and -13.0 fC a cycle at FB 100 ps late and early). Its settling run stopped with "Timestep
   too small" at 44.5 ns, just after the stepped REF edge of cycle 10, under both the 20 ps and the 3 ps step
   limit, so the bench exits non-zero at ff. This is open.

Transistor ring far from its fit at a mismatch seed
   At tt and seed 16 the first free run was 13.1% fast, and one VCTRL correction by the fitted Kvco left the
   ten cycles drifting from +75 to -895 ps. The bench now takes at most three free runs. The second and
   third step by the secant of the runs before, because the ring with its own draws no longer follows the
   fitted slope.

Worst seed beyond the lock limit
   With mismatch drawn on detector, pump and bias, the gain runs at the worst of 30 seeds (seed 20) give a
   zero-charge offset of -233.7, -99.8 and -433.8 ps at tt, ss and ff (``.ci/run`` of commit 6512edc),
   because the slaving amplifier's own offset moves the pump's dummy node tens of millivolts from VCTRL. The
   settling run and the transistor cycles, about 55 CPU minutes a corner, cannot bring the loop inside the
   25 ps limit from there, so the loop bench now stops after the gain runs and the lock rows stay open. The
   fix belongs in the pump's slaving amplifier.

Gain runs stalled at ff
   With the present blocks the gain runs at ff stopped with a time step too small at 5.9 ns (FB's falling edge)
   under a 20 ps step limit and at 16.1 ns under 4 and 3 ps, with and without mismatch, with the earlier
   pump or the earlier bias, with gmin raised, with ``rshunt`` and with the earlier pacer window (the
   ``.ci/run`` of commit 0ac06e9 and plain decks at ff). Under a 1 ps limit the run finished (5.64 fC
   at FB 100 ps early, seed 29). Two causes were found (next two entries); with both repaired the gain runs
   run at every corner under the 20 ps limit.

FB's pacer window 200 ps away in the gain runs
   The gain deck placed FB's pacer window with ``v=(time-{first_edge+offset})/{period}``. ngspice's listing
   shows that a B-source line gets the brace's text with each name replaced and no brackets round the whole,
   so the line read ``time-(4e-9)+(-1e-10)``: the window stood 200 ps from FB's edges in both gain runs, and
   FB's falling edge at 5.9 ns met a 20 ps step. FB's first edge is now one parameter, ``fb_first``. The ff
   run of seed 29 then went on to 16.1 ns.

Reset edge at ff under the default charge tolerance
   At 16.1 ns the run stopped just after the reset request fell 0.42 V in one 3.2 ps step. ngspice's
   truncation error test uses a charge tolerance of 1e-14 C, more than a node of a few fF swings, so the
   step is never shortened where the detector switches. With ``chgtol=1e-16`` the gain runs of seed 29 at
   ff ran through under a 20 ps limit in 140 CPU seconds a run, with 5.62 and -5.41 fC against 5.65 and
   -5.39 fC under a 3 ps limit (249 CPU seconds). The gain and settling decks now set it. The transistor
   deck does not, because there it shortens the step on every ring edge and a free run took more than
   twice as long.

Loop bench over its CPU share
   With the pump's offset repaired, the settling run at tt still takes 21 CPU seconds a reference cycle (553
   time points a cycle, 424 of them under 3 ps in the pacer windows, about 32 ms a point in the BSIM-CMG
   models), so 130 cycles take about 45 CPU minutes and the transistor cycles about 15 more, against the 20
   a corner that CI can give the whole bench. Longer steps between the windows stalled before edges, a
   44 or 88 ps pacer wave stalled at the REF driver's input even with ``itl4=40``, which by itself changed
   no time point (12-cycle settling runs at tt, not kept), and a paused and resumed run stalls. CI now runs
   the ring fit and the seed sweep, and ``make loop-full`` runs the gain runs, the settling run and the
   transistor cycles. This is open.

Settling run held in the pacer windows
   Without mismatch at tt, the 130-cycle settling run took 2186 CPU seconds, 530 time points a cycle with 334
   of them under 3 ps inside the pacer windows. A point cost 32 ms, 3.5 Newton iterations with 86% of the
   time in the device models (``rusage`` of a 3-cycle run), so only fewer points help. The falling window now
   runs from 40 ps before the edge to 80 ps after it instead of 60 ps to 110 ps, and the step limit between
   windows is 40 ps instead of 20 ps. The 130-cycle run at tt then took 424 points a cycle and 1967 CPU
   seconds, on a busier machine, with every offset within 0.15 ps, the lock error 10.50 against 10.46 ps and
   the overshoot 15.96 against 15.95%. The settling run is still about 33 CPU minutes a corner.

Step limit over 40 ps
   With 60, 100 or 120 ps between windows, 12-cycle runs at tt and ss stopped with "Timestep too small"
   60 to 100 ps before an FB or REF edge, just as FB began to move. Under such a step the 22 ps sine is
   sampled rather than resolved, so the window does not take hold before the edge. A power-law taper ahead
   of each window failed in the same way. A skirt driven by a slower second sine ran through at tt and ss but
   brought no clear saving in CPU time, so the limit is 40 ps.

Rising window too narrow
   Ending the rising window 150 ps after the edge stopped the ss run at 24.61 ns, 212 ps after a REF edge,
   where the reset is still under way at ss. Ending it at 180 ps (tapering out by 240 ps) ran the settling
   run at tt and ss and cut the points a cycle to 533, but the gain deck at tt then stopped at 4.24 ns, with
   or without a larger gmin, so the rising window is kept as it was. Dropping the falling windows stopped the
   tt run at the reset release (2.03 ns) and, with a window kept for the release alone, at the next REF
   falling edge (10.0 ns). A 27 ps pacer sine moved the offsets by up to 0.7 ps, so the 22 ps sine stays.

Stall at the stepped REF edge at ff
   Without mismatch at ff, the deck as it was (20 ps limit) stopped with "Timestep too small" at 20.436 ns,
   36 ps after the stepped REF edge, with REF a few millivolts above VDD, and so did runs under 40 and 100 ps
   limits: the stall lies inside the pacer window, where the step limit between windows does not reach.
   Seed 20 stopped at the same instant, and a 6-cycle run got through, so the stall follows the exact run
   of steps. Trapezoidal integration rang from step to step at the REF driver, and a gmin of 0.1 nS changed
   no time point of the ff runs. A 3 ps limit ran through at 44.6 CPU seconds a cycle. A 20 ps pacer sine
   ran 12 cycles at ff, with and without mismatch (seed 20), and moves the tt offsets by up to 0.5 ps. The
   settling run retries a stall first with the 20 ps sine and then under a 3 ps limit, and a run that
   stalls under all three still fails the bench.

Settling run paused and resumed
   To extend the settling run only while its tail drifts, the run was held in ngspice's pipe mode and
   stopped with ``stop when`` so that the bench could read the offsets and resume it. At tt it stopped with
   "Timestep too small" 4 ps after every resume, after 3 cycles and after 15, whether the stop was set on
   time (which places a breakpoint) or on the REF phase node (which does not). The same 30 cycles without a
   pause ran through. The settling run stays one run of 130 cycles, because at tt without mismatch the last
   32 offsets still drift 0.066 ps a cycle after 120 cycles and 0.037 ps after 130.

Free-run frequency read over part of a period
   The transistor ring runs about 0.1% faster under the pacer's 2 ps steps than under the 4.2 ps limit, so a
   free run read 4.6851 GHz over 2 to 4 ns and 4.6913 GHz over 3 to 5 ns at tt. The free run is now 6 ns,
   and the frequency is the mean rate between the first and last ring edge of its last 4 ns, one REF period
   with one of each window as every cycle has. A straight-line fit of the edges weighted the windows by
   where they fell in the span.

Start from uic with no device charge
   A loop deck starts from ``uic``, and the kit's OSDI devices then start with no charge: a node held by
   device capacitance alone loses its ``.ic`` value in the first step (a node between two off NMOS, set to
   0.4 V, read 30 nV at the first point; a node with 1 fF beside them read 0.339 V). In the whole-loop deck
   VCTRL rose 6.6 mV over the first nanosecond at tt and relaxed toward VZ through R1 over the next ten.
   The free runs read the ring's frequency at that raised VCTRL and corrected the preset as if the ring ran
   at the preset, so the ten transistor cycles at tt started 0.4% fast: the offset ran from +15.8 ps to
   -98.7 ps and the loop was still pulling in at cycle 10 (nominal draw, a run outside the benches). Static inputs given
   ``.ic`` values did not help, since they lose them in the same way. Each free run now averages VCTRL over
   the span where it reads the frequency, the next start is that VCTRL moved by the frequency error over
   Kvco (the secant after two runs), and the cycles start with VCTRL and VZ both there.

Cycles placed on another run's divider start
   The first REF edge of the ten cycles was placed from an FB edge of the last free run. At tt and seed 16
   the first cycle then started at -390 ps instead of 25 ps ahead of the zero-charge offset, and the loop
   was still pulling in at cycle 10 (-7.11 ps against -7.70 ps; the check passed, with a ratio of 0.525 on
   the last cycle). The divider starts from ``uic`` differently from run to run: the free run gave FB edges at
   0.23, 0.67, 2.15 and 4.48 ns, the cycles run at 0.12, 1.72 and 4.05 ns, two ring cycles apart, because
   the two runs started from different presets and took different steps under the pacer. The cycles now
   start from the last free run's own preset, the pacer acts only from 300 ps before the detector's release,
   and the cycles run first under the step that served the free run, so both runs take the same steps up to
   the release and the cycles meet the free run's FB edges. Free runs stop once a run's own preset is within
   0.1% (in frequency) of the corrected VCTRL.

Seed's ring outside its band
   At seed 29 the first free run at ss found the ring 9.2% fast (5.189 GHz at 0.336 V), and the corrections
   asked for VCTRL of 0.571 V at ss and 0.576 V at ff, beyond the VCTRL window (0.415 and 0.485 V), where the
   pump has no headroom. The seed's draws on the ring and the bias move the ring further than the band
   margin allows, which in the product the band search absorbs. The free runs now take the next band,
   as the band search would, where the corrected VCTRL leaves the window, starting where that band's fit
   reaches the target over the seed's measured ratio.

Cycles judged against the gain runs' zero-charge offset
   With the cycles placed right, the check still printed 0 at tt and ss (seeds 16 and 29, ``make
   loop-cycles`` on the working tree before this entry). At ss the charge a cycle fitted a zero-charge offset
   of -0.57 ps against the gain runs' +9.39 ps: the whole loop's filter lost about 0.3 fC a cycle besides
   the pump (0.075 fC a nanosecond between edges), which the gain deck, with VCTRL on a source, cannot see,
   and FB comes from the divider instead of a kit inverter. As the offset neared +9.39 ps the ratios ran
   from 1.15 to 5.7 and then turned negative. The loop's own zero-charge offset is now taken from the
   cycles: where a line of the gain runs' pump gain through their charges crosses zero (-7.02 ps at tt
   against -7.70 ps, -0.57 ps at ss). The cycle after the release carried +3.8 fC at tt that the devices gave
   up after the uic start (5.3 times its expected charge, of the wrong sign), so the run holds eleven
   cycles and judges the last ten. Near its zero-charge offset the loop's error is too small for a ratio: at
   tt the tenth cycle's 1.4 ps read 2.16 on 0.07 fC of difference, so an error under 2 ps is held only to a
   charge within twice that of a 2 ps error.

Model started out of lock
   The model proper started from the loop bench's preset VCTRL, where its ring, a quadratic through three
   measured points, runs 0.6% slow at tt: before the step its offset ran from -1.7 to 62.5 ps in three
   cycles, and the 400 ps step then overshot by 46.3% against the settling run's 17.5% (overshoot error
   165%, ``make loop-full`` on the working tree before this entry; the settling time agreed within 15.2%).
   The model now starts at the VCTRL where its own ring is in lock (0.2282 V against the preset 0.2345 V at
   tt), with the same codes and step.

Settling tail at ss after 130 cycles
   At ss and seed 29 the settling run's last 32 offsets still drifted 0.135 ps a cycle after 130 cycles, on a
   tail that falls by e in about 33 cycles, so no lock error was printed (static offset 4.71 ps, largest
   offset over the last 32 cycles 7.48 ps; ``make loop-settling`` of commit da9bfa4). The settling run is
   now 180 cycles, and at ss its tail drifted -0.0123 ps a cycle, with a lock error of 2.33 ps (``make
   loop-settling`` of commit c8be45a).

Model step run stalled from its own lock
   Started at the VCTRL where its ring is in lock, the model's 130-cycle step run stopped advancing at
   479.8 ns at tt and 499.8 ns at ff, both 1.82 ns after a REF edge, printing the same time over four
   thousand times with no error, and the runs were stopped after about 20 CPU minutes (``make
   loop-settling`` of commit da9bfa4). From the preset VCTRL the tt run had finished, and at ss the run
   from its own lock finished. The same tt deck under a 1.9 or a 2.1 ps step limit ran all 130 cycles in 20
   and 17 CPU seconds, so the stall follows the exact run of steps. The bench prints its figures only at
   the end, so the settling runs' figures at tt and ff were read from their waveform files with the bench's
   own functions. A preset model run that reports one time 400 times in a row is now stopped and run again
   under 0.95 and then 1.05 of its step limit; on the tt deck it stopped the 2 ps run at 479.8 ns and the
   1.9 ps run finished, 142 s in all (``model.loop.step_edges`` run alone). In ``make loop-settling`` of
   commit c8be45a, with 180 cycles, the model's step run finished at tt, ss and ff without being stopped.

Transistor deck at ff under a 4.2 ps step
   At ff the whole-loop deck stopped with a time step too small within the first 0.4 ns under a 4.2 ps limit,
   with the detector, the pump, the divider or the forcing switches taken out in turn, from an operating
   point with ``rshunt`` instead of ``uic``, with ``trtol=1``, and, with 2 ps steps held over the first 1.2 or
   3 ns, at 50 ps after the hold ended (free runs of seed 29 outside the benches). The ring bench meets the same limit at
   ff, where the buffers' latch flips within one step. The deck runs under 2 ps at ff, twice the CPU.

Logic
-----

Band search ending on a band it never counted
   Keeping the nearest of the four counted bands failed with the ss ring table at N = 19. The search counted
   band 1 at 60 counts and never counted band 0, and the trim check then failed because band 1 reaches only
   303.6 counts at VCALLO against the target of 304. When the binary search ends on a band that it has not
   counted, that band is now counted in a fifth window, and the nearest of all counted bands is kept. In the
   logic bench band 0 then reads 66, and the ss ring locks at N = 19 after 3.36 µs.

Deleted reference pulse hidden from the count
   With one REF pulse deleted in lock, the three-state detector paired the next REF edge with the wrong FB edge,
   drove DN for most of each cycle and slipped FB back by one cycle within about 25 ns. The window that held the
   missing pulse therefore still read 64, and LOCK stayed high. The FB-clocked watchdog now also clears LOCK at
   the first FB edge that sees no heartbeat change, which in lock only a missing or extra REF edge or a phase
   move of half a period can cause.

Forcing switch left at VCALHI for a cycle
   The gain trim returned VSEL to 00 one cycle after the sequencer entered the failure state, so the logic bench
   saw VCTRL forced to VCALHI with CAL_FAIL set. The trim now returns VSEL to VMID once its second count is in.

Slow-ring case reached lock with the wider bands
   The logic bench's case of a ring too slow in every band scaled the tt ring by 0.65 at N = 19. With the ring
   core's wider bands, band 0 at VCALLO reached 4.87 GHz at that scale, so the case's own premise check failed
   and the sequencer locked where the case expected the failure state (8 failed checks, with the write of N in
   the failure state, which starts from the same ring). Both now scale the ring by 0.55, for which the premise
   holds on the tt table of the present ring.

Calibration failed at a band tie
   With the two-stage replica the ss ring moved by under 1%, and N = 17 then fell nearly midway between bands 1
   and 2 at VMID. The model's fit of band 1 put 16N within a tenth of its slow end, so the trim ended in
   CAL_FAIL and the model bench had no lock time at ss. Moving the bank only moves such a tie to another N or
   corner. When the first trim fails with both counts nonzero, the gain trim now steps the band once towards
   16N and trims again with 64-cycle windows and doubled counts, and N = 17 locks in band 2 after 3.740 µs
   (model bench of commit 47947b7).

Forcing path and divider speed
------------------------------

Forcing path too slow for the trim wait
   The first ladder (1.2 kΩ in all) with 96-fin tap select and force switches measured 681 Ω from VZ at
   mid-rail at ss. The step from VCALLO to VCALHI is 0.21 V with a wait of only 16 reference cycles, so the
   VCALHI count window opened with VCTRL 7.2 mV short at ss and 2.0 mV short at tt (forcing bench). The ladder
   was halved with a 384-fin top switch, and the tap select and the VZ switch were doubled to 192 fins. The path
   is now 341 Ω and the error 0.40 mV at ss, and 377 Ω and 0.73 mV at the slow-cold crossing. The open switches
   draw 71 nA off the filter at ss and 162 nA at the fast-hot crossing.

Bias enabled from uic at slow-cold
   A transient that enables errant_bias from ``uic`` stopped with "Timestep too small" 0.2 to 0.4 ns after the
   EN edge at ss and -40 °C, at any step limit and with either integration method. The forcing bench starts the
   bias and the held ring from their operating point with VCTRL and VZ held at 0 V by ``.ic``, and steps FORCE
   alone.

Divider start-up read as a wrong count
   After a ``uic`` start the first two FB periods at N = 19 read 7 and 11 input cycles at every frequency from
   4.9 to 9.0 GHz at tt, because the cells start in an arbitrary state. The divider bench skips the first three
   FB edges.

Divider bench over its CPU share
   Three dividers, each behind its own buffer, probed at fixed frequencies took 5.5 minutes for the first point
   at tt. The bench now sweeps one divider at N = 19 upward in a single run and checks N = 10 and 17 once at
   the frequency reached, in about 2 CPU minutes a corner.


Noise budget
------------

Bias nodes over the jitter limit
   With the first bias generator, a 24.4 kΩ divider on VBP, the budget gave 15.9 ps from VBP and 5.1 ps from
   VBN at tt (plain run of the budget at band 3), against 4 ps for the whole loop. With the diode copy and
   20 pF on VBP the noise bench at tt reads 5.53 ps from VBP, 2.49 ps from VBN and 6.42 ps in all. VBP now
   carries the flicker noise of the threshold-referenced current, which the 20 pF filters only above a few
   MHz, inside the loop's bandwidth, and VBN carries the flicker noise of the replica amplifier's 4-fin
   devices. Both were fixed, as the next section describes.

Kick steps blurred by the bias memory
   With the VBP divider each charge kick also moved VBP, which relaxed over about 0.7 ns and went on moving
   the phase through the next kicks, so kicks of 2 fC and -1 fC read 1.93 and -1.18 times the 1 fC step at tt
   (plain run). The diode copy holds VBP, and the fit of the kicks has no slow term, because one only
   overfitted there. The linearity check stops the budget if the memory comes back.

Linearity check on a steep flank
   The first noise bench runs at tt failed the linearity check with a -1 fC kick at 0.81 of the 1 fC step.
   The last kick had almost no run-out for the fit, and each check kick landed later by the phase step of the
   one before, on a steep flank of the sensitivity. At ff a 1 fC kick on such a flank also gave 12% more phase
   per charge at -1 fC than at +1 fC, a second-order term. The run now goes on four cycles after the last
   kick, the kicks are 0.5 fC, the check kicks are placed near the sensitivity's extremum from the edges of
   the short run, and the negative kick goes between the other two.

Kit drivers in the cell .noise
   The kit inverters on the band inputs made the 96 .noise runs of the delay cell take 28 CPU seconds,
   against 6.7 without them, because every run sums the noise of their parasitic resistors. One sweep now
   gives flicker and thermal noise, which halves the runs.

Ring load bias and replica noise
--------------------------------

VBP pole inside the loop band
   The diode copy with 20 pF put the VBP pole near 3 MHz, so the flicker noise of the threshold-referenced
   current reached the output (5.53 ps at tt, noise bench). A 100 kΩ resistor now sits between the diode node
   and VBP, with the 20 pF on the VBP side and still returned to VDD, for a pole near 80 kHz. The noise bench
   then reads 0.61, 0.45 and 0.83 ps from VBP at tt, ss and ff.

VBP slow to settle behind the filter
   Behind the 100 kΩ resistor VBP started near VDD through the 20 pF and took 12.9 µs at tt to come within
   1 mV (plain deck of bias, replica and four held stages, not kept). An NMOS bypass shorts the resistor while
   EN is low, so VBP follows the reference's own start-up, within 1 mV after 1.34, 2.26 and 0.84 µs at tt,
   ss and ff. EN must therefore be low through reset.

Replica amplifier flicker noise
   The replica amplifier's 4-fin pair gave 2.5 to 3.1 ps on VBN. A two-high pair made it worse (2.54 against
   2.33 ps in a plain .noise deck at tt), because the upper device adds its own noise at the same gain. A
   32-fin pair with a two-high 8-fin mirror brings VBN to 1.24, 1.06 and 1.58 ps at tt, ss and ff (noise
   bench), and the replica pole stays above 4 GHz (ring bench).

Replica held up while disabled
   The wider pair held VBN at 0.104 V with EN low, so the ring was not fully off. The disabling device was
   widened from 4 to 8 fins, which gives 0.049 V at tt and 125 °C.

Charge pump and bias
--------------------

Mirror from unequal stacks
   The first slaved pump took its fixed PMOS bias current from a two-high copy of the eight-high reference
   diode, so that copy carried about four times its share, and the sources gave 71 µA against 39 µA of sinks
   at ICODE 16 (held-switch deck at tt). Every copy of IREF in the pump now uses the eight-high stack of the
   sinks.

Reference current spread by the bias amplifier
   With the slaved pump in place, mismatch in ``errant_bias`` alone spread the ICODE 16 current by 13.9%
   (12 seeds at tt), because the amplifier's offset sat across a 0.175 V reference and the PMOS output mirror
   ran in weak inversion without degeneration. The reference was raised to 0.3 VDD, the input pair stacked,
   and the loads and the output mirror degenerated with resistors, which brought it to 4.5%.

Slaving amplifier out of range
   With diode loads and an undegenerated copy into the source diode, the slaving amplifier needed up to
   212 mV between the dummy node and VCTRL, and at 4 of 30 seeds it ran out of range, with DN at 25.8 µA
   against 38.7 µA of UP (pump bench at tt). The fixed share of the source bias was removed, the tail doubled,
   and the loads and the copy degenerated with small resistors that keep the copy in saturation at twice its
   current. UP against DN is now 0.73% (pump bench at tt).

Held switch opens the slaving loop
   An operating point with UP held on leaves the sources no return, so the dummy node runs to the rail and
   the amplifier moves the source bias. The pump bench holds the source bias at its idle value and the dummy
   node at VCTRL for that point, so UP leaves VCTRL and DN enters the dummy node at the same voltage.

Detector and pump not settled from uic
   Started from ``uic`` with 1 ns of reset, three aligned cycles delivered +1.66, -1.87 and -2.57 fC at tt,
   because the bias and the slaving loop were still settling. The lock deck starts from the operating point
   with the detector held in reset, and falls back to ``uic`` with 8 ns of lead where the operating point fails
   (-40 °C).

Static offset from the switch drive
   The switch on VCTRL for DN was driven one inverter after the switch on the dummy node, so the source node
   floated up to 0.66 V at each DN rising edge and then discharged into VCTRL, and with RVT PMOS switches the
   DN pulse on VCTRL was about 18 ps shorter than UP. The static offset read -23.7 ps at tt. DNB now comes
   before DN, the switch drivers were doubled and the PMOS switches are SLVT, which gave -21.0, -17.3, -10.5 and
   -5.3 ps in that order (lock deck at tt) and -3.97 ps in the pump bench at tt.

Both switches NMOS
   Steering the sources with NMOS switches, so that both switches on VCTRL turn at the same gate voltage,
   aligned the two pulses but added the two channel charges, and the static offset read -81 ps at tt (lock
   deck). The PMOS switches were kept.

Slaving amplifier offset
   The diode-loaded slaving amplifier with one device line on each input left the dummy node up to 142 mV
   from VCTRL over the 30 seeds at tt (seed runs of the pump bench), and the lock deck at such a seed did not
   settle within its two cycles (-7.7 then -7.0 fC a cycle). The inputs are now stacks of eight device lines,
   the load is a degenerated mirror of four-high stacks, and the output integrates on 6 pF behind 4.5 kΩ. The
   dummy node then sits within 16.2 mV of VCTRL at every seed, with a sigma of 5.3 to 5.5 mV (pump bench at
   tt, ss and ff).

Input pair out of saturation at 0.15 V
   With 20 kΩ under the mirror load and 64-fin inputs, the pair's drains sat at 0.26 V, and at VCTRL = 0.15 V
   the slaving loop's gain fell to 37.6 dB with 2.9 mV of nominal offset at tt (AC deck of the slaving loop,
   not kept). Halving the load resistors and doubling the fins of the inputs and loads bring the drains to
   about 0.19 V, which gives 49 dB and 0.4 mV there. At ss the bottom of the window still has 30 dB and 4 mV.

Amplifier output away from its mirror
   The output of the mirror-loaded pair settles where the transfer device draws the diode's 10 µA. At 32 fins
   that was 40 mV above the mirror's diode side at ss, and the mirror's output conductance turned it into
   -2.1 mV of nominal offset. At 128 fins it gave +1.4 mV. At 64 fins the nominal offset is 0.7 mV at ss and
   under 0.1 mV at tt and ff (AC deck at mid window).

Slaving loop margin at the top code
   The slaving loop's crossover scales with the code, and with 9 kΩ in the output zero it crossed at 530 MHz
   with 26° of phase margin at ICODE 63 and ff. 4.5 kΩ with 6 pF gives 60° there and at least 64° at
   ICODE 8, 16 and 63 at the other corners and at both ends of the window (AC deck).

Switch charge from the dummy offset
   Every bit's switch nodes, used or not, moved between the dummy node and VCTRL at each edge. With the
   mismatch off and ±10 mV forced at the amplifier's VCTRL input, the static offset moved by 0.53 ps a mV
   (lock deck at tt). Each bit's VCTRL-side switches now reach VCTRL through a select gate, and an unused
   bit's switch nodes rest at the dummy node, which brings it to 0.13 ps a mV. The worst of the two extreme
   seeds is then -2.5, +3.6 and -3.4 ps at tt, ss and ff (pump bench).

Unused bits leaking onto VCTRL
   The first isolation tied an unused bit's dummy-side switches to VCTRL. That put the leakage of the unused
   sources on VCTRL, 271 nA at ss and ICODE 16, which is 36 ps over a 4 ns reference period (pump bench at
   ss). With the select gates on the VCTRL side the unused nodes rest at the dummy node, and VCTRL takes
   0.08 nA at ss.

Slaving loop slow from zero
   The integrating output must charge its 6 pF to about 0.19 V, so from an all-zero ``uic`` start the dummy
   node is still 260 mV below VCTRL after 40 ns and within 3 mV only after 150 ns (held-switch deck at tt, not
   kept). The lock deck starts the pump and bias from their operating point, and so do the loop decks, from the
   seed's own idle point that the seed sweep leaves. Before that, a 12-cycle settling run at tt drifted from
   -513 to -608 ps after the 400 ps step, and from the operating point it recovers from -377 to -86 ps over the
   same cycles (the settling deck run alone at tt, no mismatch).

Pump's own current spread
   UP spreads by 7.2% sigma over the seeds at tt and ICODE 16, of which about 4.5% comes with IREF. Resistors
   under the reference diode and the sinks, 25 or 50 mV at the unit current, cut the sigma to 6.1 and 5.2%,
   but the loss at VCTRL = 0.15 V grew from 9.5 to 12.8 and 16.6% and the lowest seed moved only from
   29.2 to 29.9 µA (pump seeds at tt, not kept). Half the fins in the reference and the sinks gave 5.0% with a
   loss of 20.3%. The sinks were left as they were. This is open.

Reference current spread by the output mirror
   With the slaved pump in place, IREF alone spread by 5.0, 4.1 and 5.7% sigma at tt, ss and ff over 30 seeds
   (bias with the pump's reference diode as its load, a deck not kept), the lowest seed 15% low. Two-high
   PMOS mirrors behind 15 kOhm set most of it, and a taller diode stack left the reference device without
   drain headroom at 0.665 V. The reference device and the output now are twin eight-high stacks of 12 fins
   under one gate drive from the amplifier, with a four-high input pair, which gave 2.9, 2.9 and 3.4% and
   brought the pump's lowest seed at tt from 27% to 12% under 40 µA (pump bench at tt).

Lock deck operating point
   A run of the lock deck took 52 s at tt, most of it in gmin stepping for the operating point. With source
   stepping alone it finds the same point and takes 21 s, so a warm run tries that first. At -40 °C that first
   try failed for two of three runs (pump bench at ff), so a cold run keeps gmin stepping.

Behavioural model
-----------------

Analog levels joined to the logic ports
   The first cold start never left band 0. The bridge outputs were named like the subcircuit's digital
   ports (``band3`` beside ``BAND3``), and SPICE names ignore case, so each bridge drove its own input. The
   analog levels now carry a ``_level`` suffix.

Filter preset lost to the supply ramp
   The first preset runs started VCTRL at 0.99 V in place of 0.29 V, and the ring ran 45% slow. With
   ``uic`` the supply node starts at 0 V, so C1 and C2, returned to VDD, carried VCTRL up by VDD at the
   first step. The model decks now give VDD its value in the ``.ic`` line.

Every pump seed the same pump
   The first seed runs gave 30 identical pumps, because the header's ``seed=1`` option is read before a
   later one. The fit's own seed option now goes ahead of the header.

Pump operating points over their CPU share
   Each operating point of the bias generator and pump needed gmin stepping, 1.5 to 3 s, so a code table of
   six codes at three VCTRL points took 85 CPU seconds. A ``.nodeset`` from one operating point in each
   direction brings a seed's point to about 0.2 s, and the table is now four codes at mid VCTRL, shaped over
   the window by one code.

Bandwidth outside 4 to 10 MHz at the pump's extreme seeds
   At tt the model bench first read 3.54 MHz (N = 11, band 7, lowest of 30 pump seeds) and 14.5 MHz (N = 17,
   band 5, highest seed), while the nominal pump gave 5.4 to 7.9 MHz. Its own pump decks put the seeds at
   57% to 154% of nominal, against 78% to 114% from the pump bench's runs, which now serve both benches. The
   ``.ci/run`` of commit 6512edc then reads 3.46 to 8.40 MHz at tt and 3.89 to 8.89 MHz at ss. The gain trim
   does not see the pump. With the reference current from twin eight-high stacks the lowest seed rose to
   89%, 91% and 87% of nominal, and the model benches read 3.89 to 8.31, 4.06 to 8.84 and 3.75 to 9.27 MHz at
   tt, ss and ff, the chord against the local slope now the larger term. The spread fits inside 4 to 10 MHz,
   but off centre, so the reset value of TRIM_K was raised from 56.8 to 61.9, the middle of 61.1 to 62.5, the
   range for which the loop equations with the fitted tables of those three runs hold every N, band and
   extreme seed inside (4.21 to 9.94 MHz at ff, model bench).

Supply step stalled at ff
   The model's 10 mV supply-step run stopped advancing at a REF edge at ff (171.2 ns, time step collapsed)
   and held the bench until it was stopped, in the ``.ci/run`` of commit 6512edc. It ran in 11 s at tt. The step
   now runs only under ``make supply-step``, whose model run finished at tt, ss and ff on commit c8be45a. The target
   first stopped after the model run, because ``signoff sim`` exits non-zero for the rows that the run leaves
   unmeasured, so it now runs both benches and passes on their two printed peaks.

Lock deck unsettled at ff
   The detector has no operating point at ff and -40 °C, even from a nodeset taken at 25 °C, so the lock
   deck starts there from ``uic`` with the pump and bias at their own operating point. The first aligned
   edges still deliver 13.3 fC, and the next cycles read 1.38, -1.60 and -0.73 fC (lock deck at ff), so the
   pump bench stops at ff with "the run had not settled" and prints no static offset there.

Pump bench run time and cold start
----------------------------------

Seed points in gmin stepping
   Every seed of the pump bench spent 1.5 to 3.5 s in dynamic gmin stepping, so the bench took 403 CPU
   seconds at tt. A mismatched idle point fails Newton even from the nominal nodeset, and the point with UP
   held on, run after it in the same session, started far from its own answer. The idle and the held points
   are now two runs, each from its own nominal nodeset, and the idle point uses source stepping, so a seed
   costs about 0.6 s and the bench 75.7 CPU seconds at tt and 78.1 at ss (pump bench).

Source stepping at -40 °C
   At ff source stepping failed for the nominal code table and for seeds 4 and 19, and ngspice then fell
   back to its transient operating point, which ran for minutes. A shortened fallback (1 ps) returned a source
   bias of 0.302 V against 0.316 V, so it cannot stand in. Cold runs keep dynamic gmin stepping from the
   nodeset, at about 2 s a seed, and the bench takes 109 CPU seconds at ff.

Lock transient at 2 ns a cycle
   The lock deck ran two 2 ns cycles under a 4 ps step limit, 66 CPU seconds at tt, while the charge of an
   aligned edge is all delivered within 0.3 ns. A 1 ns cycle gives -4.03 ps against -3.97 ps of static
   offset and the same reset width. Step limits of 8, 10 and 20 ps, and the trap method, end in "Timestep too
   small" at the REF driver's input, so the 4 ps limit stays (2 ps at -40 °C, where 4 ps fails the same way).

Detector operating point at -40 °C
   The lock deck had no operating point at ff, and its ``uic`` start rang for several cycles. With
   ``rshunt=1e10`` the operating point converges by gmin stepping in 6.5 s, and the two measured cycles agree,
   so the earlier ringing came from the start and not from the slaving loop. An AC loop gain of the slaving
   loop, broken at the amplifier output, gives 35.6 dB, 111 MHz at unity gain and 88.5° of phase margin at
   ff (64 MHz at tt), from a deck that was run once and is not in the tree. The same shunt makes the
   operating point fail at 25 °C, so it is applied to cold runs only, and the pump bench prints every figure
   at ff.

UP against DN at the extreme seeds
   With 10 kOhm under the slaving amplifier's diode loads, the dummy node settles up to 203 mV from VCTRL
   at the seeds where sinks and sources differ most, and the pump's output conductance then separates DN
   from UP. Seed 20 gives UP 45.6 µA against DN 39.0 µA, and UP against DN reads 3.02% at ff against the 3%
   limit (1.64% at tt and 1.61% at ss, pump bench). 20 kOhm brought seed 20 to 33 mV and UP against DN to
   0.66% at tt and 0.60% at ff, but moved the static offset at tt from -4.03 ps to +12.56 ps. 15 kOhm gave
   0.72% and +5.52 ps at tt and 0.68% and -0.24 ps at ff, but at ss the lock transient stalled near 1.24 ns
   with steps of about 10 fs. The resistors stay at 10 kOhm, and the row stays open at ff.

Doubled wire loads
------------------

Bandwidth over 10 MHz at ff
   With every wire load doubled, the model bench read a highest bandwidth of 10.119 MHz at ff (N = 18, band 8,
   ICODE 21, highest pump seed), where 9.938 MHz had held at the single load, and the lowest bandwidth rose to
   4.351, 4.362 and 4.284 MHz at tt, ss and ff (``signoff run`` of commit c65a07d). N = 18 in band 8 took
   ICODE 21, one more than it takes at TRIM_K 956, which is a step of about 5% in bandwidth. The model bench
   now leaves its fitted tables in ``design.json``, and ``model/trim_range.py`` on the three corners' files
   finds every row held for TRIM_K from 920 to 983 sixteenths. The reset value moved from 990 to 956 (59.75),
   the middle of 953 to 960, where the extremes are 4.148 and 9.670 MHz, and the model bench then read 4.148 to
   8.243, 4.214 to 8.839 and 4.284 to 9.670 MHz at tt, ss and ff (model bench on that tree at the doubled load).

Pump bench over its time limit at ff
   In the ``signoff run`` of commit c65a07d, beside three whole-loop runs and the duty bench's runs, the pump
   bench at ff had not finished after its 6 minutes, and again when run alone under the same load (its seed
   runs took 3 minutes, against under 2 CPU minutes for the whole bench in the ``.ci/run`` of commit c8be45a).
   The bench's limit is now 12 minutes.

Configuration at the doubled loads
   With ``signoff/errant.toml`` including the doubled-load limits file in place of the single-load one,
   ``signoff run`` failed its lock check ("locked limits files of this name are not included"), and a list
   that includes both files is refused because both set ``cwire``. A lock item cannot stand in the pending
   list. The doubled loads therefore have their own configuration, ``signoff/errant.wire2.toml``, which
   includes the locked file of its name and passes the lock check, and both configurations share
   ``signoff/errant.project.toml``. Once the locked limits file itself moved to the doubled loads, that second
   configuration was removed, and ``signoff/errant.toml`` is the one configuration.

Whole loop from the fitted preset
   In ``make full-loop`` of commit 9373171 at the doubled loads, the transistor ring ran 1.71% (tt) and 1.35%
   (ss) slower than the ring fit at the preset, so the run held a frequency step as well as the 400 ps phase
   step. The offsets overshot to 240 ps (tt) and 281 ps (ss) and after 100 cycles still drifted 0.65 and 1.48 ps
   a cycle, with 12.53 and 53.72 ps the largest over the last 32 cycles. The preset is now corrected by free
   runs first, as for the transistor cycles. At ff the run stopped under a 4.2 ps step at 17.3 ns, and under
   2 ps it had not finished when the loop bench's 170-minute limit stopped it.

Duty bench
----------

Seeds far from the target frequency
   At the nominal lock point the 30 seeds' rings ran from 24% slow to 28% fast at tt, so a duty read there
   is not a duty at 4.75 GHz. Each seed is now probed first and aimed at 4.75 GHz through the band curves
   scaled by the probe, as the band search and the loop would set it, and must land within 2%.

Ring stopped at a seed
   With mismatch on ring, replica, bias and buffers, the ring of seed 9 at ss stops in band 3 at 0.25 and
   0.31 V and in band 4 at 0.15 V, and runs near 4.75 GHz only in band 2 at the top of the window (4.98 GHz).
   At ff the ring of seed 17 (and at the single load seeds 9 and 17) does not oscillate in bands 5 to 7 at
   the lock point, so the bench exits non-zero at ff. At seed 9 at ff the operating point gives VBP 0.288 V
   against 0.329 V nominal and VBN 0.517 V against 0.429 V, which points to the bias generator's mismatch on
   VBP. In ``make duty-200`` of commit 655dc77 at tt the rings of seeds 43 and 162 stop in bands 3 to 5 at the
   lock point and seed 47's gives one edge, so the target exits non-zero. It is not repaired yet.

Planted driver fault too weak
   A driver PMOS with as many fins as its NMOS (6 in place of 9) gave 47.70% systematic duty at tt and a lowest
   seed of 44.86% at ss, 0.14 points under the limit (duty bench on the patched copy). The planted fault is
   now the driver's fin counts swapped (NMOS 9, PMOS 6), which gave 45.5% systematic at tt.

Swapped driver fins caught at one corner only
   With the driver's fin counts swapped the systematic duty at tt was 45.5%, which passes ``duty_low``, and only
   the seed spread reached 44.1%. The planted fault is now the driver PMOS copied at a third of its fins (3 in
   place of 9), whose systematic duty is 40.59, 34.51 and 43.77% at tt, ss and ff on the ring of commit
   51bbbb3 (duty bench on the patched copy).

Duty bench over its CPU share
   A probe, a settling run and a 2 ps measuring run for each of 30 seeds took 10 CPU minutes a corner. The
   bench now carries each seed's runs on from the probe's end state, reads three periods at a 6 ps step (against
   2 ps at tt: 49.95 against 50.02% systematic, sigma 0.858 against 0.837) and, once a step has collapsed at a
   corner, starts the later runs at the half step, because at ff nearly every 6 ps run collapsed and ran twice.
   Five seeds as instances in one deck cost 1.4 times as much a ring as five decks, so a seed stays one deck.
   That bench still took 258, 147 and 312 CPU s at tt, ss and ff, with operating points of 155 to 505 Newton
   iterations under source stepping. Cold starts now take a nodeset on every node from the nominal DC point,
   and carried runs keep ``.ic`` with nodesets on the nodes the sources hold, so every operating point
   converges in 5 to 7 iterations. The settling is 0.8 ns, from the measured decay (a 0.45 to 0.6 ns time
   constant), the step is 3 ps where CLKOUT's faster edge is under 20 ps and 6 ps elsewhere, and a collapse
   halves the step of that run only. The bench then took 168, 108 and 211 CPU s, with each seed's duty within
   0.05 points of the earlier run except three cases at tt that had run wholly at 6 ps (up to 0.13 points), and
   193, 108 and 209 CPU s on the two-stage replica in the ``.ci/run`` of commit 89ec4c1, still over 180 at tt
   and ff. At ff about 44 CPU s go to the search for the band that holds 4.75 GHz.

Band switch charge after a band change
   A band switch that opens keeps the charge of that instant, unequal between the two sides of a stage, and
   a carried run then took about 1.5 ns to stop moving the duty. The switch node of an opened bit now starts
   at its stage output's swing about zero, as a cold start leaves it.

Duty drift read from alternating periods
   At a 6 ps step one period's duty alternates by up to 0.13 points and the divider cell adds a pattern of three
   periods, so a drift check between neighbouring periods failed settled runs. The check compares the first
   two and the last two of four periods.

Faulted clock short of the rails
   Under the planted driver fault at ss, CLKOUT reaches only 87% of VDD, and the bench's rail check at a tenth
   of VDD stopped it with no figure. The duty bench reads any clock that passes a fifth and four fifths of VDD.
   The rail-to-rail check at a tenth of VDD is the ring start bench's, on every seed.

Step collapse at a driver in the duty bench at 0.15 fF
   In ``make wire-single`` of commit e2e4856 the duty bench at ff and 0.15 fF stopped: seed 19's probe run
   collapsed the step 30 ps into the run at the kit inverter that drives the first 2/3 cell's modulus input, at
   6 ps and again at the half step, and one more case failed. The same bench at 0.3 fF in the ``.ci/run`` of
   commit 6ad11c3 ran every case. The inverter is only the first node in ngspice's order to fail its test: with
   ideal sources on the modulus and program inputs in a scratch copy the run still collapsed at the same
   instant, as the first CKDIV edge reached the first 2/3 cell, and half the kick, slower kick edges, a
   ``vntol`` of 10 or 100 µV, an ``abstol`` of 1 nA and 1 fF more on the modulus input left the instant
   unchanged. Only the run that collapses is now run again at the half step, and the bench of commit d8dc753
   gives a figure at ff and 0.15 fF.

Ring start and ring margin benches
----------------------------------

Latch state reached only from alternating outputs
   From a symmetric start the old ring at ff, seed 9, ran. Started with the outputs of stages 1 and 3 at VDD
   and those of stages 2 and 4 at 0 V, it held 0.68/0.70, 0.41/0.39, 0.68/0.63 and 0.41/0.36 V with no swing
   (band 14, 0.485 V, VBP 0.289 V). The ring start bench starts every case from that state.

No operating point at -40 °C in the ring start deck
   The operating point at -40 °C failed with a singular matrix at the loads held at VDD. The bench runs there
   with a 1 nS shunt on every node and adds gmin steps where that still fails.

Step collapse at the band inverters
   At a voltage tolerance of 1 µV the step collapsed at the input node of the band MSB's kit inverter. The ring
   start deck uses 10 µV.

Ring start bench over its CPU share
   Each of the 120 cases of a corner simulates the whole bias generator for 1.6 to 3.1 ns, and the ring core's
   VBP path grew from 63 to about 170 device lines in all, so the bench took 470 to 530 CPU seconds a corner on
   a loaded machine against 240. Four rings in one deck cost 5.7 times one ring, because the step follows every
   ring's edges. With fewer VBP device lines it still took 279, 259 and 326 CPU s at tt, ss and ff, 97% of
   it in the transient and most of that after the criterion was already met, while the operating points took
   under 1%. Each run now pauses after two of its slow periods and then every third of one, judges its last
   two cycles as the bench does, and ends once they have passed at two pauses in a row. A run cut short that
   the bench still finds faulty is run again to its stop time. The bench took 175 to 207 CPU s a corner with
   all 120 outcomes at each corner as before, and 211, 222 and 214 CPU s on the two-stage replica in the
   ``.ci/run`` of commit 89ec4c1.

Step collapse on pausing at a clock edge
   Pausing the ring start run on every CLKOUT crossing made the step collapse in about half the runs at ff
   (432 CPU s for the corner), so the pauses come at set times.

Ring start step above 5 ps
   At a largest step of 10 or 15 ps the step collapsed in every ring start run tried, at the input of the kit
   inverter that drives the band MSB, with ``vntol`` at 10 or 100 µV. The bench stays at 5 ps and runs a
   collapsed case again at 4 ps, then 2.5 ps, which costs less than going straight to half the step.

Balanced point from the closed ring
   At ff, -40 °C and 0.665 V the closed ring's operating point on the old ring was the latched common-mode state
   (outputs 0.41 to 0.545 V), so the ring margin bench biases stage 1 from a copy of one delay cell fed back to
   itself, crossed as in the ring, instead.

Band inputs through kit inverters in the margin bench
   With the band bits driven by kit inverters every band change sent the operating point into gmin stepping
   (about 50 times the Newton steps, 24 s a run), so the ring margin bench holds them with DC sources and
   drives only EN through an inverter.

Lock in CI
----------

Settling run stopped by a fixed length
   The settling run ran a fixed 180 cycles, long enough for the slowest tail, and a slope under 0.05 ps a
   cycle over the last 32 cycles could hold on a peak of the loop's ring (about 40 reference cycles a
   period) while the tail from the 1.6 MHz zero still moved. The deck now runs in batch mode with a raw file,
   which ngspice writes as it goes, and the bench reads the whole records every 5 s and stops ngspice once
   the run has settled: past the model's own settling time at that corner, with the slope under the limit
   and the means of the last two 32-cycle windows within 1 ps. On a damped ring over a slow tail the slope
   alone passes at cycle 69 and the criterion at cycle 206 (``tests/test_measure.py``). Two runs at tt gave
   bit-identical offsets, so where ngspice is stopped does not move a figure.

Pacer windows wider than the reset
   At tt (seed 25, 0.3 fF) the settling deck took 420 accepted points a period in lock, 330 of them in the
   pacer windows, whose rising part reached 240 ps past an edge against a reset of about 100 ps, and rejected
   23.5% of its points. The rising window now holds full strength to the measured reset width plus 80 ps and
   the falling one from 25 ps before the edge to 45 ps after it, and the pacer sine is 44 ps. The run took 277
   points a period in lock, every offset within 0.39 ps of the old run over 153 cycles, and 3.9 CPU s a
   cycle against 5.4. Reaching only 50 or 30 ps past the reset saved almost no points, and a three-phase
   pacer rejected as many, so the rejected quarter does not come from the pacer. The 22 and 20 ps sines and
   a 3 ps limit stay as retries.

Free runs stepped by the fitted Kvco
   At tt, seed 25, the first free run was 4.46% slow and the fitted Kvco (6.86 GHz/V) left the second 0.4%
   fast. Each run now reads the ring's own slope from the decay of the start's VCTRL kick (7.72, 5.0 and
   10.6 GHz/V at tt, ss and ff), and the next preset is the corrected VCTRL.

Transistor cycles started from the second free run
   With the runs' own slopes the search was cut to two free runs a band, on the reading that the second run's
   ring came within 0.1% of the target. But that reading is taken at the run's mean VCTRL, which the start's
   kick holds about 6 mV above the preset, while the cycles settle at the preset once the kick has gone
   (VCTRL fell from 0.3789 to 0.3732 V over 20 ns at tt). On the detector with voted drivers, seed 25 at tt
   draws a ring 7.3% fast of the fit, the second run's preset stood 5.7 mV short of the corrected VCTRL, and
   the cycles from it drifted from +15 to -135 ps with the first cycle's charge of the wrong sign
   (``transistor_check`` 0). A band takes up to three runs again, and a run counts only where its own preset
   lies at the corrected VCTRL.

Whole-loop deck at ff under a 4.2 ps step
   Free runs and transistor cycles at ff stall under a 4.2 ps limit, each time at a rising edge of the
   divider's clock buffer output (CKDIV), which moves about 0.3 V a step there, at a point that moves with
   the step history. The node that ngspice names is the first unconverged node in its own order (the REF
   driver's input, or the bias generator's enable with the top cell placed first), both static there, and
   a free run stalls too, so the detector is not the cause. Tighter tolerances, gmin, a load on the named
   node, pacing the CKDIV edges (2.3 ps steps between windows and 23% of points rejected), and a sine held
   over the whole cycle with or without a second one in quadrature all cost more than a 3 ps limit, which
   ran the cycles in 323.5 CPU s. A stall now repeats the free runs and the cycles under 3 ps, then 2 ps.

Free runs and cycles under different steps
   At ff the ring runs 0.75% faster under 2 ps than under 4.2 ps, so cycles under 2 ps started from free
   runs under 4.2 ps drifted to -77 ps, with a spur of -33.91 dBc. A run under a new step now starts the free
   runs again under that step.

First transistor cycle judged with the start's charge
   The transistor cycles judged every cycle after the first, which carries the charge that the kit's devices
   give up after the uic start. At tt, seed 25, the second cycle still carried about 0.65 fC of it: its charge
   read 0.26 of the expected one, and it pulled the fitted zero-charge offset 4 ps above the gain runs'
   6.5 ps, so the last cycle near that offset read 2.76 and ``transistor_check`` failed. The run now holds
   twelve cycles and judges the last ten, and the check passed at every corner in the ``.ci/run`` of commit
   cd36dbe with ratios of 0.66 to 1.50 outside the 2 ps floor.

44 ps pacer sine in the transistor deck
   In the whole-loop deck the 44 ps sine moved the cycles' offsets by up to 11.4 ps at tt and 12.5 ps at ss,
   so that deck keeps the 22 ps sine.

Model bench over its CPU share
   At ff every curve of the ring table spans more than 1.25 either side of its middle point, so the table
   measured all 16 bands in full a second time, under the 2.49 ps step left by a collapse in band 11, and the
   ring fit took 200 of the bench's 460 CPU seconds. A band is now measured at its middle point alone when
   that point lies beyond every target by the widest span measured in full times 1.05, the cold starts take
   their step from the fastest band that the band search counts or a trim can retry in (30 ps at ff in place
   of 18 ps), and the pump code table is one run. The bench then printed 255.0, 230.9 and 326.9 CPU s at
   tt, ss and ff against 258.7, 237.6 and 460.1 with the machine shared (commit dfad8e3), with every figure
   the same at tt and ss except a lock time one reference cycle shorter at tt.

Output voters and logic limits
------------------------------

Output voters outrun by a 10 fC hit
   A 10 fC hit on one output voter or driver node moved the pump by up to 31.7 ps at tt (an UP driver node
   between pulses) and by 26 to 27 ps on a voter output inside the UP and DN pulses, because each voter and
   driver held a third of the pump switches through one- and two-fin devices. Wider voters with a hold
   capacitor on each output (6 fins and 5 fF) removed the hits between edges, but a hit just before a voter's
   own edge still moved that edge, by 19.5 ps at ss. The first stage of each output driver now votes the
   three voter outputs again and the driver stages are four times wider. The worst hit, on a voter output
   just after it falls, reads 5.63, 6.24 and 5.70 ps at tt, ss and ff (pump bench, commit c177ac1). The
   detector's reset grew from 97.4 to 115.1 ps at tt and its power from 17.3 to 25.5 µW.

Upset runs stopped by a late pacer
   Two hit runs on the earlier detector stopped with a time step too small: one at ss 320 ps after the REF
   edge, where the edge's pacing window ends, and one at ff 40 ps before a hit 1 ns after the edge, where a
   40 ps step met the hit's own pacing. The pump bench's hit lies inside the edge window. Starting the hit's
   pacing about 100 ps before it is the fix for hits elsewhere, and is not made yet.

Bandwidth over 10 MHz at ff with the count pairs
   At TRIM_K 956 the floor and ceiling pairs of the two trim counts gave ICODE 13 at ff, N = 13, band 14,
   for 10.444 MHz. The model bench now takes every figure over the four pairs, and TRIM_K is re-centred to
   946, which holds every row from 941 to 953.

A loop that never locks retried for ever
   ACQUIRE went back to START on a loss of lock with no count. The third acquisition in a row that gives up
   now enters FAIL with LOCK_FAIL in STATUS; with pump code 0 the logic bench reaches CAL_FAIL 13.04 µs after
   the write.

REF_LOST blind outside lock
   The watchdog was armed only by LOCK, and its 1-bit heartbeat aliased with FB at REF/2. A Gray-coded count
   of REF cycles sampled on FB, armed by EN, now sets REF_LOST on the eighth FB edge without a REF edge in
   every state, and calibration restarts once REF returns.

Filter leakage with forcing off
   The calibration ladder rests at VSS while FORCE is low, so each single RVT force switch had no gate drive
   on its NMOS and all of VZ or VCTRL across it. The filter lost 62 nA at ss at the lock point of N = 19 and
   169 nA at ff and 125 °C, which moves the static phase offset by about -9.4 ps at ss, on top of a worst
   mismatch seed of -7.5 ps. Each force switch is now two transmission gates in series, with the middle node
   held at 0.4 VDD from a divider while FORCE is low, so the filter-side gate has reverse gate drive and
   about 0.1 V across it, and the outer gate's leakage is drawn from the divider. The forcing bench reads at
   most 0.39, 1.00 and 0.75 nA over the window at tt, ss and ff (commit 7ade15a). Holding each middle node
   from the other filter node would only move the leakage there. The charge injected when FORCE falls grew
   from about 0.07 to 0.2 to 0.3 mV on VCTRL, which no count window sees, because the windows close while
   FORCE is high.

Bench run time in CI
--------------------

Settling run stalled at its first setting
   Under the 44 ps pacer sine in the full windows the settling run at tt, seed 25, stopped with a time step
   too small 30.14 ns into the run, on the start of a falling FB edge 2.6 cycles after the phase step, and
   ran again under the 22 ps sine (about 400 time points a period) in every run. Without any pacing it
   stalled at the first falling FB edge after the step. In lock REF and FB fall together and the pulse
   source's breakpoint shortens the step, but after the step FB falls alone, and a 40 ps step landed on the
   start of its edge. The first setting now paces a narrow window from about 65 ps before every REF and FB edge
   to 100 ps after it under a 44 ps sine, and leaves the rest to the devices' own truncation error under chgtol
   1e-16. With reltol 2e-3 as well it took a quarter fewer time points, but it stalled at ff, seed 25, 80.7 ns
   into the run, and with the window ending 54 ps after each edge it stalled at ff 60 ps after a falling FB
   edge while the flip-flops behind it still switched. With FB's old square wave and reltol 2e-3 it stalled at
   tt, where reltol 2e-3 also stalled the 22 and 20 ps retries. In short decks outside CI, from the run folders of
   the loop bench, the first setting at the default reltol ran through the first 28 cycles at ff, at about 375 time points a period against 420 to 480 under the 22 ps
   sine in the full windows.

Settling-run settings that stalled
   In short decks outside CI, from the same start at tt, seed 25, each of these stalled within six cycles of the step and was
   dropped: trtol 15, reltol 3e-3, chgtol 1e-15 (at the first REF edge), a step limit of 80 ps outside the
   narrow windows, and the narrow windows without a pacer sine.

Bias generator in the settling run
   The settling and gain decks carried the whole bias generator, whose ring load path (101 device lines of
   140) only the ring uses. The bench now writes errant_bias_lean from the netlist for those decks, with a
   resistor from VSS to VSS in place of each removed device, which draws that device's mismatch number, so
   the pump and detector after it draw what they drew. The gain runs at tt read the same charges to six
   digits, and a gain run took 12% less CPU.

FB's slow edge into the detector
   The divider's first cell drove FB into the detector's three clock inputs from a 2-fin RVT inverter, so FB
   rose in 20.3 ps (20 to 80%) against REF's 5.8 ps in the whole loop at ss, and the loop's zero-charge
   offset from the transistor cycles read -15.38 ps against -7.82 ps from the gain runs. Two LVT stages
   after the cell now drive FB, which rises in about 6 ps, and the transistor cycles at ss read -11.96 ps
   (commit 3309297, seed 9). About 4 ps at ss still separates the transistor loop from the gain runs.

FB's duty in the settling run
   The behavioural FB was a square wave, while the divider holds FB high for one ring cycle, so on
   transistors FB falls about 210 ps after it rises, inside the reset at ss. The settling run now gives FB
   that duty. With the settings above its static offset reads +5.73, -6.87 and +2.71 ps at tt, ss and ff in
   the clean-clone ``.ci/run`` of commit b0e13eb, against +6.02, -7.54 and +2.83 ps in that of commit cd36dbe,
   and the whole loop reads +4.22, -14.29 and +0.29 ps.

Settling run at the fitted ring's VCTRL
   The remaining 7 ps at ss is the operating point. The settling run's ring is the fitted table at the
   nominal draw, while seed 9's transistor ring runs 3.93% from it, so the whole loop locks at VCTRL 0.2072 V
   and the settling run at 0.2422 V. Gain runs at seed 9 with VCTRL held at 0.2072 V read the zero-charge
   offset at -15.04 ps against -7.82 ps at 0.2422 V, and the ring attached to VCTRL moved it by 0.01 ps. The
   fix is a settling run on the seed's own ring, scaled by the free runs' measured ratio and started from
   their VCTRL, and it is not built yet.

Ring transients with the whole bias generator
   Every ring transient carried the bias generator, 140 of about 310 devices, although VBP sits behind
   100 kΩ and 20 pF and cannot move within a run of a few ns. The ring and ring start decks now take a held
   form of it, generated from the netlist, that keeps the VBP network and every mismatch draw and holds the
   diode-copy node at the whole generator's own transient operating point. A plain DC operating point for
   that hold landed a few µV off and moved pushing by about 0.02 MHz/mV, one point for every band run moved
   band 0 by 0.014% for runs that start at the top of the window, and the replica step needs a point of its
   own because its deck's rshunt moves the copy node by 0.5 mV. Nodesets from band 0 for the band runs
   avoided the step collapse in band 14 at ff, -40 °C and 0.735 V, which changed kvco_min and pushing, so
   they were dropped.

Duty bench cuts that moved the figures
   A shorter probe (0.55 ns) cut the time steps by 5.4% at tt but moved duty_min by 0.02 points and single
   seeds by up to 0.087 points, because the duty still settles with a time constant of about 0.5 ns when it
   is read. A probe at 6 ps collapsed the step on 28 of 32 probes at ff, a warm start from the nominal
   running state left seeds up to 6% off frequency, and looser tolerances cut only 2% of the iterations. The
   bench now reuses the probe that it already ran to choose the step, which leaves every figure the same and
   saves about 1%.

Held pump seeds by gmin stepping
   At -40 °C 17 of the 30 held seed points fell to gmin stepping, because each seed's slaving amplifier
   output lands up to 150 mV from the nominal held point. A nodeset from the nominal point alone, itl1 1000
   or a nodeset in the lock and upset decks did not help. The held points now run in two chains by the sign
   of the dummy offset, each from its own idle point moved by what holding moved the previous seed, which
   took the seeds from 48.5 to 11.4 CPU s at ff with every figure the same.
