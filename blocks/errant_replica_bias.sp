.subckt errant_replica_bias VCTRL EN VBN VBP VDD VSS
* half cell at half size, input held on
Nrtail RTAIL VBN VSS VSS nmos_rvt l=20n nfin=80 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ half of ntail
Nrin REP VDD RTAIL VSS nmos_slvt l=20n nfin=96 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ half of nin_p
Nrfix REP VBP VDD VDD pmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ half of nfix_p
Nrdio REP REP VDD VDD pmos_lvt l=20n nfin=36 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ half of ndio_p
Nrctl REP VCTRL VDD VDD pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ half of nctl_p

* amplifier tail current
* the tail runs from a resistor current of its own, so its headroom does not hang on vbp
Nabias_p abias abias VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ diode, about 30 ua through rabias
Rabias abias abiasr {10k*rscale} $ amplifier current
Nabias_en abiasr EN VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ no bias current while disabled
Nabias_c abiasn abias VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ copies the diode current
Nabias_n abiasn abiasn VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sink diode
Natail ATAIL abiasn VSS VSS nmos_lvt l=20n nfin=20 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ two and a half times the reference, the pair's gm keeps the noise on vbn down

* start-up boost
* vbn can move no faster than the tail current charges the miller capacitor, which took 1.1 ns to settle
* after EN at ss. EN rising therefore adds a tail current that dies away within a nanosecond
Nboost ATAIL BOOST VSS VSS nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ several times natail while boost is high
Cboost EN BOOST {20f*cscale} $ boost pulse from the EN edge
Rboost BOOST VSS {25k*rscale} $ sets the decay with cboost and the gate

* first stage, holds rep at vbp
* rep sits on the mirror's output side, so aout falls as rep rises and ndrive turns that back into a rise of vbn
Namp_rep_a AOUT REP amp_repmid VSS nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ nmos pair three high, wide for low flicker noise
Namp_rep_b amp_repmid REP amp_replow VSS nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as namp_rep_a
Namp_rep_c amp_replow REP ATAIL VSS nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as namp_rep_a
Namp_ref_a AMIR VBP amp_refmid VSS nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches namp_rep_a
Namp_ref_b amp_refmid VBP amp_reflow VSS nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches namp_rep_a
Namp_ref_c amp_reflow VBP ATAIL VSS nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches namp_rep_a
Nmirror_in_a AMIR AMIR mirror_inmid VDD pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, two high for gain, slvt as ndrive
Nmirror_in_b mirror_inmid AMIR VDD VDD pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nmirror_in_a
Nmirror_out_a AOUT AMIR mirror_outmid VDD pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches nmirror_in_a
Nmirror_out_b mirror_outmid AMIR VDD VDD pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches nmirror_in_b

* second stage onto vbn
* vbn swings from 0.32 to 0.53 v over the box, free of the pair's common mode
Ndrive_a VBN AOUT drive_mid VDD pmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four times the mirror at about four times its current, so aout sits near amir
Ndrive_b drive_mid AOUT drive_top VDD pmos_slvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as ndrive_a
Nsink VBN abiasn VSS VSS nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four times the reference, the gm of ndrive sets the second pole

* compensation
* rmiller must stay above 1/gm of ndrive at 125 c, or the zero moves into the right half plane. a larger
* value lifts the gain above the zero at -40 c and 0.735 v, where the phase margin then falls below 60 degrees
Cmiller AOUT miller_mid {120f*cscale} $ 60 degrees or more over the box with the second pole at vbn
Rmiller miller_mid VBN {1.5k*rscale} $ zero resistor

* enable, low pulls vbn down and stops the ring
* aout is held low and ndrive cut from vdd, so the miller capacitor starts near its working charge
Nen_p ENB EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static inverter
Nen_n ENB EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static inverter
Noff VBN ENB VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds vbn low
Naout_off AOUT ENB VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds aout low, nothing else drives it while disabled
Ndrive_en drive_top ENB VDD VDD pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ wide, a few mv below ndrive at full current

* wire load
Cw_rtail RTAIL 0 {cwire}
Cw_rep REP 0 {cwire}
Cw_abias abias 0 {cwire}
Cw_abiasr abiasr 0 {cwire}
Cw_abiasn abiasn 0 {cwire}
Cw_atail ATAIL 0 {cwire}
Cw_boost BOOST 0 {cwire}
Cw_amp_repmid amp_repmid 0 {cwire}
Cw_amp_replow amp_replow 0 {cwire}
Cw_amp_refmid amp_refmid 0 {cwire}
Cw_amp_reflow amp_reflow 0 {cwire}
Cw_amir AMIR 0 {cwire}
Cw_aout AOUT 0 {cwire}
Cw_drive_mid drive_mid 0 {cwire}
Cw_drive_top drive_top 0 {cwire}
Cw_miller_mid miller_mid 0 {cwire}
Cw_mirror_inmid mirror_inmid 0 {cwire}
Cw_mirror_outmid mirror_outmid 0 {cwire}
Cw_enb ENB 0 {cwire}
.ends errant_replica_bias
