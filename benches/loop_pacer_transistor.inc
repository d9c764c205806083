* time-step pacer of the whole-loop deck. Newton fails in the detector's reset path and in the clock drivers
* under a step much over 3 ps, and the kit's OSDI devices do not shorten the step where they switch. So a
* 1 pF capacitor is driven with a 22 ps sine inside a window around every REF and FB edge, whose truncation
* error holds the step near 2 ps there. REFPHASE and FBPHASE carry each clock's phase in cycles of the 4 ns
* period, an integer at every rising edge. The window is whole from 40 ps before a rising edge to 240 ps
* after it, which covers the reset at ss, and from 40 ps before a falling edge to 80 ps after it, and it
* tapers out over about 75 and 30 ps beyond those ends.
.func cycle_fraction(x) {x-floor(x)}
.func cycle_bump(x, c, h) {pow(1-min(1, pow((x-c)/h, 2)), 2)}
.func cycle_window(p) {min(1, 3*(cycle_bump(cycle_fraction(p+0.05), 0.075, 0.0533)+cycle_bump(cycle_fraction(p+0.05), 0.555, 0.023)))}

* after: the pacer acts from this time on, rising over 100 ps, and from the start by default
.subckt cycle_pacer REFPHASE FBPHASE sine=22p after=-1
Bpace pace 0 v=1.2*sin(2*pi*time/{sine})*min(1, cycle_window(v(REFPHASE))+cycle_window(v(FBPHASE)))*min(1, max(0, (time-{after})/100p))
Cpace pace 0 1p
.ends cycle_pacer
