errant settling run at N = 19, ring and divider behavioural

* the first seed option wins, so the run folder's seed comes ahead of the corner
.include seed.inc
.include corner.inc
.include drivers.inc
.include loop_feedback.inc
.include ring_table.inc
.include loop_pacer.inc
.include lean_bias.inc

* presets, then the values fitted at this corner
.param icode=16 vctrl_preset=0.3 vz_preset=0.3 phase_preset=-0.5 mismatch=0 fb_duty=0.5
.param period=4n first_edge=4n ref_step=400p step_cycle=4 cycles=100 tmax=3p supply_step=0 supply_time=1 pace=22p
* pacer windows as in loop_pacer.inc, which the bench sets
.param rise_center=100p rise_lead=213.2p rise_tail=213.2p fall_center=20p fall_lead=92p fall_tail=92p
.include preset.inc
.param release={first_edge-period/2} tstop={first_edge+cycles*period}

* a supply step of supply_step at supply_time, none by default
Vsupply VDD 0 pwl(0 {vdd} {supply_time} {vdd} {supply_time+20p} {vdd+supply_step})

* bench inputs
Xref REF VDD bench_clock first={first_edge} step={ref_step} step_cycle={step_cycle}
Xrstb RSTB VDD bench_release at={release}
Xicode ICODE5 ICODE4 ICODE3 ICODE2 ICODE1 ICODE0 VDD bench_code6 value={icode}
Xen EN VDD bench_level level=1
Xforce FORCE VDD bench_level level=0
Xvsel VSEL1 VSEL0 VDD bench_code2 value=0

* transistor blocks. Mismatch is drawn in instance order, so bias and pump come first, as in the pump current
* deck, and a seed gives them the same offsets there and here. The bias generator is the lean copy that the
* bench writes, without the ring load path, which only the transistor ring uses
Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD 0 errant_bias_lean
Xcp UP2 UP1 UP0 UPB2 UPB1 UPB0 DN2 DN1 DN0 DNB2 DNB1 DNB0 ICODE5 ICODE4 ICODE3 ICODE2 ICODE1 ICODE0 IREF EN VCTRL VDD 0
+ errant_cp
Xpfd REF FB RSTB UP2 UP1 UP0 UPB2 UPB1 UPB0 DN2 DN1 DN0 DNB2 DNB1 DNB0 VDD 0 errant_pfd
Xcal VCTRL VZ VMID VCALLO VCALHI VSEL1 VSEL0 FORCE VDD 0 errant_calswitch
Xfilter VCTRL VZ VDD errant_filter

* ring and divider
Xfeedback VCTRL FB VDD FBPHASE behavioural_feedback duty={fb_duty}

* short steps around the clock edges
Brefphase REFPHASE 0 v=(time-(time<{first_edge+(step_cycle-0.5)*period} ? {first_edge} : {first_edge+ref_step}))/{period}
Xpacer REFPHASE FBPHASE step_pacer sine={pace} period={period} rise_center={rise_center} rise_lead={rise_lead}
+ rise_tail={rise_tail} fall_center={fall_center} fall_lead={fall_lead} fall_tail={fall_tail} fb_fall={fb_duty}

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
Cw_vctrl VCTRL 0 {cwire}
Cw_vz VZ 0 {cwire}
Cw_vbp VBP 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vcallo VCALLO 0 {cwire}
Cw_vcalhi VCALHI 0 {cwire}

* the detector has no DC operating point at -40 C, so the run starts from uic with the detector held in
* reset until the bias has settled
.ic v(vdd)={vdd} v(vctrl)={vctrl_preset} v(vz)={vz_preset} v(fbphase)={phase_preset}
.include initial.inc
* chgtol: ngspice's charge tolerance in the truncation error test (1e-14 C by default) is more than a fF node
* swings, so by default the step is never shortened where the detector switches. At 1e-16 C it is: at ff a
* gain run that stalled at the reset edge under a 20 ps limit ran through with it. KLU solves faster here
* than the default solver, and the deck has no .noise
.options method=gear chgtol=1e-16 klu acct

* run in batch mode with a raw file, which ngspice writes as it goes, so the bench can stop the run once it
* has settled
.save v(ref) v(fb) v(vctrl) v(vz) i(vsupply)
.tran 10p {tstop} 0 {tmax} uic
.end
