errant detector and pump gain, FB a fixed offset behind REF, VCTRL held at its preset

* the first seed option wins, so the run folder's seed comes ahead of the corner
.include seed.inc
.include corner.inc
.include drivers.inc
.include loop_pacer.inc
.include lean_bias.inc

* presets, then the values fitted at this corner
.param icode=16 vctrl_preset=0.3 offset=100p mismatch=0
.param period=4n first_edge=4n cycles=6 tmax=3p
.include preset.inc
.param release={first_edge-period/2} tstop={first_edge+cycles*period-period/4}
* FB's first edge as one number: a B-source line gets a brace's text with each name replaced and no
* brackets round the whole, so time-{first_edge+offset} would read time-first_edge+offset
.param fb_first={first_edge+offset}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam before={tstop-2*period}
.csparam last={tstop-period}

Vsupply VDD 0 {vdd}
Vcontrol VCTRL 0 {vctrl_preset}

* bench inputs
Xref REF VDD bench_clock first={first_edge}
Xfb FB VDD bench_clock first={fb_first}
Xrstb RSTB VDD bench_release at={release}
Xicode ICODE5 ICODE4 ICODE3 ICODE2 ICODE1 ICODE0 VDD bench_code6 value={icode}
Xen EN VDD bench_level level=1
Xforce FORCE VDD bench_level level=0

* transistor blocks. Mismatch is drawn in instance order, so bias and pump come first, as in the pump current
* deck, and a seed gives them the same offsets there and here. The bias generator is the lean copy that the
* bench writes, without the ring load path
Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD 0 errant_bias_lean
Xcp UP2 UP1 UP0 UPB2 UPB1 UPB0 DN2 DN1 DN0 DNB2 DNB1 DNB0 ICODE5 ICODE4 ICODE3 ICODE2 ICODE1 ICODE0 IREF EN VCTRL VDD 0
+ errant_cp
Xpfd REF FB RSTB UP2 UP1 UP0 UPB2 UPB1 UPB0 DN2 DN1 DN0 DNB2 DNB1 DNB0 VDD 0 errant_pfd

* short steps around the clock edges
Brefphase REFPHASE 0 v=(time-{first_edge})/{period}
Bfbphase FBPHASE 0 v=(time-{fb_first})/{period}
Xpacer REFPHASE FBPHASE step_pacer

* wire loads
Cw_ref REF 0 {cwire}
Cw_fb FB 0 {cwire}
Cw_rstb RSTB 0 {cwire}
Cw_up2 UP2 0 {cwire}
Cw_up1 UP1 0 {cwire}
Cw_up0 UP0 0 {cwire}
Cw_upb2 UPB2 0 {cwire}
Cw_upb1 UPB1 0 {cwire}
Cw_upb0 UPB0 0 {cwire}
Cw_dn2 DN2 0 {cwire}
Cw_dn1 DN1 0 {cwire}
Cw_dn0 DN0 0 {cwire}
Cw_dnb2 DNB2 0 {cwire}
Cw_dnb1 DNB1 0 {cwire}
Cw_dnb0 DNB0 0 {cwire}
Cw_iref IREF 0 {cwire}
Cw_vbp VBP 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vcallo VCALLO 0 {cwire}
Cw_vcalhi VCALHI 0 {cwire}

.ic v(vdd)={vdd}
.include initial.inc
* chgtol: ngspice's charge tolerance in the truncation error test (1e-14 C by default) is more than a fF node
* swings, so by default the step is never shortened where the detector switches. At 1e-16 C it is: at ff a
* gain run that stalled at the reset edge under a 20 ps limit ran through with it. KLU solves faster here
* than the default solver, and the deck has no .noise
.options method=gear chgtol=1e-16 klu

* the charge of each of the last two REF cycles, ending a quarter period before the next edge. The run
* starts from uic, and with some draws the pump's dummy node takes 10 ns or more to reach its level, so the
* last cycle is the one measured and the one before shows how far the run had settled
.control
set num_threads=1
tran 10p $&tstop 0 $&tmax uic
meas tran charge_before integ i(vcontrol) from=$&before to=$&last
meas tran charge integ i(vcontrol) from=$&last to=$&tstop
print charge_before charge
quit
.endc
.end
