* ring and divider as one phase integrator counting FB cycles, with a pulse at OUT
* and the phase at PHASE.
* ring_table (fitted at the corner, in the run folder) gives the FB frequency in GHz against VDD - VCTRL,
* because the ring is steered by VDD - VCTRL. it is analog throughout, so no event forces a time step
* FB is high for duty of each cycle from its rising edge, as the divider's first cell holds it high for one
* input cycle, so FB falls inside the reset as it does on transistors. the gain keeps both edges as steep as
* those of a square wave through tanh(70 sin)
.subckt behavioural_feedback VCTRL OUT VDD PHASE duty=0.5
Xtable VCTRL VDD fb_ghz ring_table
Bphase 0 PHASE i=1e-3*v(fb_ghz)
Cphase PHASE 0 1p
Bsource source 0 v={vdd/2}*(1-tanh(({70/sin(pi*duty)})*(cos(2*pi*(v(PHASE)-({duty/2})))-({cos(pi*duty)}))))
Xdriver source OUT VDD bench_driver
.ends behavioural_feedback
