errant whole loop at N = 19 in transistors, from a preset VCTRL, streamed to a raw file

.include loop_transistor.inc

* batch mode with no .control writes each time point to the raw file as it is taken, so the bench can
* read the run while it goes and end it once the loop has settled
.save v(ref) v(fb) v(xtop.vctrl) v(xtop.vz) i(vsupply) v(clkout) v(xtop.outp) v(xtop.outn) v(xtop.ckdiv)
.tran 10p {tstop} 0 {tmax} uic
.end
