errant whole loop at N = 19 in transistors, from a preset VCTRL

.include loop_transistor.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&tstop 0 $&tmax uic
wrdata transistor.txt v(ref) v(fb) v(xtop.vctrl) v(xtop.vz) i(vsupply) v(clkout) v(xtop.outp) v(xtop.outn) v(xtop.ckdiv)
quit
.endc
.end
