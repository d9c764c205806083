* time-step pacer for the loop decks. The kit's OSDI devices do not shorten the time step where they
* switch, and Newton fails in the detector's reset path and in the clock drivers under a step much over
* 3 ps. So a 1 pF capacitor is driven with a 22 ps sine inside a window around every REF and FB edge: its
* truncation error holds the step near 2 ps there, and the run's step limit holds elsewhere. REFPHASE and
* FBPHASE carry each clock's phase in cycles of the 4 ns period, an integer at every rising edge. The
* window runs from about 60 ps before a rising edge to 260 ps after it, which covers the reset at ss, and
* from 40 ps before a falling edge to 80 ps after it.
* the sine is sampled, not resolved, under a long step, so a step limit over 40 ps can carry the run into
* the start of an FB edge before the window takes hold, and Newton then stalls
.func pacer_fraction(x) {x-floor(x)}
.func pacer_bump(x, c, h) {pow(1-min(1, pow((x-c)/h, 2)), 2)}
.func pacer_window(p) {min(1, 3*(pacer_bump(pacer_fraction(p+0.05), 0.075, 0.0533)+pacer_bump(pacer_fraction(p+0.05), 0.555, 0.023)))}

* after: the pacer acts from this time on, rising over 100 ps, and from the start by default
.subckt step_pacer REFPHASE FBPHASE sine=22p after=-1
Bpace pace 0 v=1.2*sin(2*pi*time/{sine})*min(1, pacer_window(v(REFPHASE))+pacer_window(v(FBPHASE)))*min(1, max(0, (time-{after})/100p))
Cpace pace 0 1p
.ends step_pacer
