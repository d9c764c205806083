* time-step pacer for the loop decks. The kit's OSDI devices do not shorten the time step where they
* switch, and Newton fails in the detector's reset path and in the clock drivers under a step much over
* 3 ps. So a 1 pF capacitor is driven with a 22 ps sine inside a window around every REF and FB edge: its
* truncation error holds the step near 2 ps there, and the run's step limit holds elsewhere. REFPHASE and
* FBPHASE carry each clock's phase in cycles of the 4 ns period, an integer at every rising edge.
* each window is a bump about its centre (rise_center after a rising edge, fall_center after a falling one)
* that falls to zero lead before the centre and tail after it, and is at full strength over the inner 65%
* of each side. By default the rising window is at full strength from about 40 ps before the edge to 240 ps
* after it, which covers the reset at ss, and the falling one from 40 ps before the edge to 80 ps after it.
* a lead must stay under 200 ps, where the phase is wrapped.
* the sine is sampled, not resolved, under a long step, so a step limit over 40 ps can carry the run into
* the start of an FB edge before the window takes hold, and Newton then stalls
.func pacer_fraction(x) {x-floor(x)}
.func pacer_bump(x, c, lead, tail) {pow(1-min(1, pow((x-c)/(x<c ? lead : tail), 2)), 2)}
.func pacer_window(p, rc, rl, rt, fall, fc, fl, ft) {min(1, 3*(pacer_bump(pacer_fraction(p+0.05), 0.05+rc, rl, rt)+pacer_bump(pacer_fraction(p+0.05), 0.05+fall+fc, fl, ft)))}

* after: the pacer acts from this time on, rising over 100 ps, and from the start by default. fb_fall is
* FB's falling edge in cycles after its rising one
.subckt step_pacer REFPHASE FBPHASE sine=22p after=-1 period=4n rise_center=100p rise_lead=213.2p rise_tail=213.2p
+ fall_center=20p fall_lead=92p fall_tail=92p fb_fall=0.5
.param rc={rise_center/period} rl={rise_lead/period} rt={rise_tail/period}
.param fc={fall_center/period} fl={fall_lead/period} ft={fall_tail/period}
Bpace pace 0 v=1.2*sin(2*pi*time/{sine})*min(1, pacer_window(v(REFPHASE), {rc}, {rl}, {rt}, 0.5, {fc}, {fl}, {ft})+pacer_window(v(FBPHASE), {rc}, {rl}, {rt}, {fb_fall}, {fc}, {fl}, {ft}))*min(1, max(0, (time-{after})/100p))
Cpace pace 0 1p
.ends step_pacer
