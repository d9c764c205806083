* bias generator, iref = 0.25 vdd / rset, the ring's vbp and the calibration ladder

.subckt errant_bias EN FORCE IREF VBP VMID VCALLO VCALHI VDD VSS

* enables
Nenb_n enb EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nenb_p enb EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nforceb_n forceb FORCE VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nforceb_p forceb FORCE VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic

* ring load bias, vbp = 0.425 vdd, the ratio the ring bench assumes
Rvbp_top VDD VBP {57.5k*rscale}
Rvbp_bottom VBP VSS {42.5k*rscale}

* reference voltage, 0.25 vdd
Rref_top VDD vref {75k*rscale}
Rref_bottom vref VSS {25k*rscale}

* amplifier holding vref across rset
Ntail_en tailsw enb VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ off while disabled
Ntail tail VBP tailsw VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ about 5 uA, biased from the vbp divider
Npair_l left vref tail VDD pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ rvt lifts the tail so the pair stays saturated
Npair_r drive sense tail VDD pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ rvt lifts the tail so the pair stays saturated
Nload_la left left loadl VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, stacked for gain
Nload_lb loadl left VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, stacked for gain
Nload_ra drive left loadr VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, stacked for gain
Nload_rb loadr left VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, stacked for gain
Ndrive_off drive enb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ cuts the reference current

* reference current
Nset pdiode drive sense VSS nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ low vgs so the amplifier output stays below its tail
Rset sense VSS {17.5k*rscale}

* output mirror to the pump
Npdiode_a pdiode pdiode pdiodemid VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1.25 uA a fin, stacked for output resistance
Npdiode_b pdiodemid pdiode VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1.25 uA a fin, stacked for output resistance
Nout_a IREF pdiode outmid VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ same as the diode, drain near 0.3 V
Nout_b outmid pdiode VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ same as the diode
Npdiode_off pdiode EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ output off while disabled
Niref_off IREF enb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds the pump's reference low while disabled

* calibration ladder, taps at 0.27, 0.43 and 0.59 vdd, on only while forcing
* the ladder rests at vss while forcing is off, so no tap or select switch is left floating
Nladder_top ladtop forceb VDD VDD pmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ about 35 ohm, counted in the top resistor
Rladder_a ladtop VCALHI {457*rscale}
Rladder_b VCALHI VMID {192*rscale}
Rladder_c VMID VCALLO {192*rscale}
Rladder_d VCALLO VSS {324*rscale}

* wire load
Cw_enb enb 0 {cwire}
Cw_forceb forceb 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_tailsw tailsw 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_left left 0 {cwire}
Cw_loadl loadl 0 {cwire}
Cw_loadr loadr 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_sense sense 0 {cwire}
Cw_pdiode pdiode 0 {cwire}
Cw_pdiodemid pdiodemid 0 {cwire}
Cw_outmid outmid 0 {cwire}
Cw_ladtop ladtop 0 {cwire}
.ends errant_bias
