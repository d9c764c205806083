* the first seed option wins, so the run folder's seed comes ahead of the corner
.include seed.inc
.include corner.inc
.include drivers.inc
.include loop_pacer.inc
.include ../blocks/errant_vco.sp
.include ../blocks/errant_divider.sp
.include ../blocks/errant_top.sp

* presets, then the values fitted at this corner. A free run sets release past the stop time
.param divide=19 band=8 icode=16 vctrl_preset=0.3 vz_preset=0.3 vbp_preset=0.3 mismatch=0
.param period=4n first_edge=8n cycles=10 tmax=4p ref_step=0 step_cycle=4
.param release={first_edge-period/2}
.include preset.inc
.param tstop={first_edge+cycles*period}
.csparam tstop={tstop}
.csparam tmax={tmax}

* the drivers have a supply of their own, so that the supply current is the loop's
Vsupply VDD 0 {vdd}
Vdrive VDRIVE 0 {vdd}

* bench inputs
Xref REF VDRIVE bench_clock first={first_edge} step={ref_step} step_cycle={step_cycle}
Xrstb RSTB VDRIVE bench_release at={release}
Xdivide N4 N3 N2 N1 N0 VDRIVE bench_code5 value={divide}
Xband BAND3 BAND2 BAND1 BAND0 VDRIVE bench_code4 value={band}
Xicode ICODE5 ICODE4 ICODE3 ICODE2 ICODE1 ICODE0 VDRIVE bench_code6 value={icode}
Xforce FORCE VDRIVE bench_level level=0
Xvsel VSEL1 VSEL0 VDRIVE bench_code2 value=0
Xen EN VDRIVE bench_level level=1

Xtop REF N4 N3 N2 N1 N0 BAND3 BAND2 BAND1 BAND0 ICODE5 ICODE4 ICODE3 ICODE2 ICODE1 ICODE0 FORCE VSEL1 VSEL0 RSTB EN
+ CLKOUT FB VDD 0 errant_top

* short steps around the REF edges, where FB falls too once the loop is near lock, from 300 ps before the
* detector's release. Before then a run takes the same steps as a free run from the same preset, which has
* no release, so the divider's start from uic, which differs from run to run by whole ring cycles, is the
* free run's, and FB's edges up to the first REF edge are the free run's
Brefphase REFPHASE 0 v=(time-(time<{first_edge+(step_cycle-0.5)*period} ? {first_edge} : {first_edge+ref_step}))/{period}
Xpacer REFPHASE REFPHASE step_pacer after={release-300p}

* serializer clock input
Cserializer CLKOUT 0 8f

* wire loads
Cw_ref REF 0 {cwire}
Cw_rstb RSTB 0 {cwire}
Cw_fb FB 0 {cwire}
Cw_n4 N4 0 {cwire}
Cw_n3 N3 0 {cwire}
Cw_n2 N2 0 {cwire}
Cw_n1 N1 0 {cwire}
Cw_n0 N0 0 {cwire}
Cw_band3 BAND3 0 {cwire}
Cw_band2 BAND2 0 {cwire}
Cw_band1 BAND1 0 {cwire}
Cw_band0 BAND0 0 {cwire}
Cw_icode5 ICODE5 0 {cwire}
Cw_icode4 ICODE4 0 {cwire}
Cw_icode3 ICODE3 0 {cwire}
Cw_icode2 ICODE2 0 {cwire}
Cw_icode1 ICODE1 0 {cwire}
Cw_icode0 ICODE0 0 {cwire}
Cw_force FORCE 0 {cwire}
Cw_vsel1 VSEL1 0 {cwire}
Cw_vsel0 VSEL0 0 {cwire}
Cw_en EN 0 {cwire}

* start-up kick of the ring, a bench stimulus over long before the first count
Ikick xtop.outn xtop.outp pulse(0 300u 10p 10p 10p 40p)

* the dynamic divider has no DC operating point, so the run starts from uic with the supplies, the filter and
* VBP given. VBP sits on 20 pF fed by microamps, so it must start at its operating point
.ic v(vdd)={vdd} v(vdrive)={vdd} v(xtop.vctrl)={vctrl_preset} v(xtop.vz)={vz_preset} v(xtop.vbp)={vbp_preset}
.include initial.inc
* KLU solves faster here than the default solver, and the deck has no .noise. The loop decks' lower charge
* tolerance is not used here: it shortens the step on every ring edge, and a free run took over twice as long
.options method=gear klu
