* triple-modular-redundant phase-frequency detector

.subckt errant_pfd REF FB RSTB UP UPB DN DNB VDD VSS

* storage nodes keep these names for the upset bench: up_m, up_mb, up_q, up_qb and
* the dn set, each with its copy number (up_q1)

* copy 1 up flip-flop
Nup_clock_b1_n up_clock_b1 REF VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Nup_clock_b1_p up_clock_b1 REF VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Nup_clock1_n up_clock1 up_clock_b1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Nup_clock1_p up_clock1 up_clock_b1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Nup_m1_nreset up_m1 reset1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears the master within the reset pulse
Nup_m1_nclock up_m1 up_clock1 up_m1_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Nup_m1_nmb up_m1_nstack up_mb1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Nup_m1_preset up_m1_pstack reset1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Nup_m1_pclock up_m1 up_clock1 up_m1_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Nup_m1_pmb up_m1 up_mb1 up_m1_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds m high
Nup_mb1_n up_mb1 up_m1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Nup_mb1_p up_mb1 up_m1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Nup_q1_nreset up_q1 reset1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears q against about 22 fins of gate load
Nup_q1_nclock up_q1 up_clock_b1 up_q1_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q1_nmb up_q1 up_mb1 up_q1_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q1_nqb up_q1_nstack up_qb1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q1_preset up_q1_pstack reset1 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q1_pclock up_q1_pset up_clock_b1 up_q1_pstack VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q1_pmb up_q1 up_mb1 up_q1_pset VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q1_pqb up_q1 up_qb1 up_q1_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q high
Nup_qb1_n up_qb1 up_q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only
Nup_qb1_p up_qb1 up_q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only

* copy 1 dn flip-flop
Ndn_clock_b1_n dn_clock_b1 FB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Ndn_clock_b1_p dn_clock_b1 FB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Ndn_clock1_n dn_clock1 dn_clock_b1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Ndn_clock1_p dn_clock1 dn_clock_b1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Ndn_m1_nreset dn_m1 reset1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears the master within the reset pulse
Ndn_m1_nclock dn_m1 dn_clock1 dn_m1_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Ndn_m1_nmb dn_m1_nstack dn_mb1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Ndn_m1_preset dn_m1_pstack reset1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Ndn_m1_pclock dn_m1 dn_clock1 dn_m1_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Ndn_m1_pmb dn_m1 dn_mb1 dn_m1_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds m high
Ndn_mb1_n dn_mb1 dn_m1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Ndn_mb1_p dn_mb1 dn_m1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Ndn_q1_nreset dn_q1 reset1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears q against about 22 fins of gate load
Ndn_q1_nclock dn_q1 dn_clock_b1 dn_q1_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q1_nmb dn_q1 dn_mb1 dn_q1_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q1_nqb dn_q1_nstack dn_qb1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q1_preset dn_q1_pstack reset1 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q1_pclock dn_q1_pset dn_clock_b1 dn_q1_pstack VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q1_pmb dn_q1 dn_mb1 dn_q1_pset VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q1_pqb dn_q1 dn_qb1 dn_q1_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q high
Ndn_qb1_n dn_qb1 dn_q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only
Ndn_qb1_p dn_qb1 dn_q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only

* copy 2 up flip-flop
Nup_clock_b2_n up_clock_b2 REF VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Nup_clock_b2_p up_clock_b2 REF VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Nup_clock2_n up_clock2 up_clock_b2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Nup_clock2_p up_clock2 up_clock_b2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Nup_m2_nreset up_m2 reset2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears the master within the reset pulse
Nup_m2_nclock up_m2 up_clock2 up_m2_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Nup_m2_nmb up_m2_nstack up_mb2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Nup_m2_preset up_m2_pstack reset2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Nup_m2_pclock up_m2 up_clock2 up_m2_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Nup_m2_pmb up_m2 up_mb2 up_m2_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds m high
Nup_mb2_n up_mb2 up_m2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Nup_mb2_p up_mb2 up_m2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Nup_q2_nreset up_q2 reset2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears q against about 22 fins of gate load
Nup_q2_nclock up_q2 up_clock_b2 up_q2_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q2_nmb up_q2 up_mb2 up_q2_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q2_nqb up_q2_nstack up_qb2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q2_preset up_q2_pstack reset2 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q2_pclock up_q2_pset up_clock_b2 up_q2_pstack VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q2_pmb up_q2 up_mb2 up_q2_pset VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q2_pqb up_q2 up_qb2 up_q2_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q high
Nup_qb2_n up_qb2 up_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only
Nup_qb2_p up_qb2 up_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only

* copy 2 dn flip-flop
Ndn_clock_b2_n dn_clock_b2 FB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Ndn_clock_b2_p dn_clock_b2 FB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Ndn_clock2_n dn_clock2 dn_clock_b2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Ndn_clock2_p dn_clock2 dn_clock_b2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Ndn_m2_nreset dn_m2 reset2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears the master within the reset pulse
Ndn_m2_nclock dn_m2 dn_clock2 dn_m2_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Ndn_m2_nmb dn_m2_nstack dn_mb2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Ndn_m2_preset dn_m2_pstack reset2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Ndn_m2_pclock dn_m2 dn_clock2 dn_m2_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Ndn_m2_pmb dn_m2 dn_mb2 dn_m2_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds m high
Ndn_mb2_n dn_mb2 dn_m2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Ndn_mb2_p dn_mb2 dn_m2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Ndn_q2_nreset dn_q2 reset2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears q against about 22 fins of gate load
Ndn_q2_nclock dn_q2 dn_clock_b2 dn_q2_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q2_nmb dn_q2 dn_mb2 dn_q2_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q2_nqb dn_q2_nstack dn_qb2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q2_preset dn_q2_pstack reset2 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q2_pclock dn_q2_pset dn_clock_b2 dn_q2_pstack VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q2_pmb dn_q2 dn_mb2 dn_q2_pset VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q2_pqb dn_q2 dn_qb2 dn_q2_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q high
Ndn_qb2_n dn_qb2 dn_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only
Ndn_qb2_p dn_qb2 dn_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only

* copy 3 up flip-flop
Nup_clock_b3_n up_clock_b3 REF VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Nup_clock_b3_p up_clock_b3 REF VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Nup_clock3_n up_clock3 up_clock_b3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Nup_clock3_p up_clock3 up_clock_b3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Nup_m3_nreset up_m3 reset3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears the master within the reset pulse
Nup_m3_nclock up_m3 up_clock3 up_m3_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Nup_m3_nmb up_m3_nstack up_mb3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Nup_m3_preset up_m3_pstack reset3 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Nup_m3_pclock up_m3 up_clock3 up_m3_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Nup_m3_pmb up_m3 up_mb3 up_m3_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds m high
Nup_mb3_n up_mb3 up_m3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Nup_mb3_p up_mb3 up_m3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Nup_q3_nreset up_q3 reset3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears q against about 22 fins of gate load
Nup_q3_nclock up_q3 up_clock_b3 up_q3_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q3_nmb up_q3 up_mb3 up_q3_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q3_nqb up_q3_nstack up_qb3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nup_q3_preset up_q3_pstack reset3 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q3_pclock up_q3_pset up_clock_b3 up_q3_pstack VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q3_pmb up_q3 up_mb3 up_q3_pset VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nup_q3_pqb up_q3 up_qb3 up_q3_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q high
Nup_qb3_n up_qb3 up_q3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only
Nup_qb3_p up_qb3 up_q3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only

* copy 3 dn flip-flop
Ndn_clock_b3_n dn_clock_b3 FB VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Ndn_clock_b3_p dn_clock_b3 FB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Ndn_clock3_n dn_clock3 dn_clock_b3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Ndn_clock3_p dn_clock3 dn_clock_b3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Ndn_m3_nreset dn_m3 reset3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears the master within the reset pulse
Ndn_m3_nclock dn_m3 dn_clock3 dn_m3_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Ndn_m3_nmb dn_m3_nstack dn_mb3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Ndn_m3_preset dn_m3_pstack reset3 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Ndn_m3_pclock dn_m3 dn_clock3 dn_m3_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Ndn_m3_pmb dn_m3 dn_mb3 dn_m3_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds m high
Ndn_mb3_n dn_mb3 dn_m3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Ndn_mb3_p dn_mb3 dn_m3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Ndn_q3_nreset dn_q3 reset3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears q against about 22 fins of gate load
Ndn_q3_nclock dn_q3 dn_clock_b3 dn_q3_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q3_nmb dn_q3 dn_mb3 dn_q3_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q3_nqb dn_q3_nstack dn_qb3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Ndn_q3_preset dn_q3_pstack reset3 VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q3_pclock dn_q3_pset dn_clock_b3 dn_q3_pstack VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q3_pmb dn_q3 dn_mb3 dn_q3_pset VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Ndn_q3_pqb dn_q3 dn_qb3 dn_q3_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q high
Ndn_qb3_n dn_qb3 dn_q3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only
Ndn_qb3_p dn_qb3 dn_q3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only

* up output voter
Nup_vote_b_na up_vote_b up_q1 up_vote_b_n1 VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_nb up_vote_b_n1 up_q2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_nc up_vote_b up_q3 up_vote_b_n2 VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_nac up_vote_b_n2 up_q1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_nbc up_vote_b_n2 up_q2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_pa up_vote_b up_q1 up_vote_b_p1 VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_pb up_vote_b_p1 up_q2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_pc up_vote_b up_q3 up_vote_b_p2 VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_pac up_vote_b_p2 up_q1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Nup_vote_b_pbc up_vote_b_p2 up_q2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
NUP_n UP up_vote_b VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pump switch, 0.5 fF and the complement inverter
NUP_p UP up_vote_b VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pump switch, 0.5 fF and the complement inverter
NUPB_n UPB UP VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pump switch, 0.5 fF
NUPB_p UPB UP VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pump switch, 0.5 fF

* dn output voter
Ndn_vote_b_na dn_vote_b dn_q1 dn_vote_b_n1 VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_nb dn_vote_b_n1 dn_q2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_nc dn_vote_b dn_q3 dn_vote_b_n2 VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_nac dn_vote_b_n2 dn_q1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_nbc dn_vote_b_n2 dn_q2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_pa dn_vote_b dn_q1 dn_vote_b_p1 VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_pb dn_vote_b_p1 dn_q2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_pc dn_vote_b dn_q3 dn_vote_b_p2 VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_pac dn_vote_b_p2 dn_q1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
Ndn_vote_b_pbc dn_vote_b_p2 dn_q2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the output inverter
NDN_n DN dn_vote_b VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pump switch, 0.5 fF and the complement inverter
NDN_p DN dn_vote_b VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pump switch, 0.5 fF and the complement inverter
NDNB_n DNB DN VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pump switch, 0.5 fF
NDNB_p DNB DN VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pump switch, 0.5 fF

* copy 1 reset voter
Nreset_up_b1_na reset_up_b1 up_q1 reset_up_b1_n1 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_nb reset_up_b1_n1 up_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_nc reset_up_b1 up_q3 reset_up_b1_n2 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_nac reset_up_b1_n2 up_q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_nbc reset_up_b1_n2 up_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_pa reset_up_b1 up_q1 reset_up_b1_p1 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_pb reset_up_b1_p1 up_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_pc reset_up_b1 up_q3 reset_up_b1_p2 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_pac reset_up_b1_p2 up_q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b1_pbc reset_up_b1_p2 up_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_na reset_dn_b1 dn_q1 reset_dn_b1_n1 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_nb reset_dn_b1_n1 dn_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_nc reset_dn_b1 dn_q3 reset_dn_b1_n2 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_nac reset_dn_b1_n2 dn_q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_nbc reset_dn_b1_n2 dn_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_pa reset_dn_b1 dn_q1 reset_dn_b1_p1 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_pb reset_dn_b1_p1 dn_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_pc reset_dn_b1 dn_q3 reset_dn_b1_p2 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_pac reset_dn_b1_p2 dn_q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b1_pbc reset_dn_b1_p2 dn_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_request1_nup reset_request1 reset_up_b1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request1_ndn reset_request1 reset_dn_b1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request1_pup reset_request1_pstack reset_up_b1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Nreset_request1_pdn reset_request1 reset_dn_b1 reset_request1_pstack VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay

* copy 1 reset delay
* odd stages pull down against an always-on rvt load, which loses more current than
* the lvt driver at ss and gains more at ff. the delay then spans 57 to 73 ps over
* the corners, where a plain inverter chain spreads 1.6 to 1
Nreset1_delay1_n reset1_delay1 reset_request1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset1_delay1_load reset1_delay1 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset1_delay2_n reset1_delay2 reset1_delay1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin trims the delay to the middle of the window
Nreset1_delay2_p reset1_delay2 reset1_delay1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset1_delay3_n reset1_delay3 reset1_delay2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset1_delay3_load reset1_delay3 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset1_delay4_n reset1_delay4 reset1_delay3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ load on the ratioed stage
Nreset1_delay4_p reset1_delay4 reset1_delay3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset1_delay5_n reset1_delay5 reset1_delay4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset1_delay5_load reset1_delay5 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset1_delay6_n reset1_delay6 reset1_delay5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ load on the ratioed stage
Nreset1_delay6_p reset1_delay6 reset1_delay5 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset1_delay7_n reset1_delay7 reset1_delay6 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset1_delay7_load reset1_delay7 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset

* copy 1 reset with rstb
Nreset1_pdelay reset1 reset1_delay7 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the reset of two flip-flops
Nreset1_prstb reset1 RSTB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static hold only
Nreset1_ndelay reset1 reset1_delay7 reset1_nstack VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset
Nreset1_nrstb reset1_nstack RSTB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset

* copy 2 reset voter
Nreset_up_b2_na reset_up_b2 up_q1 reset_up_b2_n1 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_nb reset_up_b2_n1 up_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_nc reset_up_b2 up_q3 reset_up_b2_n2 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_nac reset_up_b2_n2 up_q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_nbc reset_up_b2_n2 up_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_pa reset_up_b2 up_q1 reset_up_b2_p1 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_pb reset_up_b2_p1 up_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_pc reset_up_b2 up_q3 reset_up_b2_p2 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_pac reset_up_b2_p2 up_q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b2_pbc reset_up_b2_p2 up_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_na reset_dn_b2 dn_q1 reset_dn_b2_n1 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_nb reset_dn_b2_n1 dn_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_nc reset_dn_b2 dn_q3 reset_dn_b2_n2 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_nac reset_dn_b2_n2 dn_q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_nbc reset_dn_b2_n2 dn_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_pa reset_dn_b2 dn_q1 reset_dn_b2_p1 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_pb reset_dn_b2_p1 dn_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_pc reset_dn_b2 dn_q3 reset_dn_b2_p2 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_pac reset_dn_b2_p2 dn_q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b2_pbc reset_dn_b2_p2 dn_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_request2_nup reset_request2 reset_up_b2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request2_ndn reset_request2 reset_dn_b2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request2_pup reset_request2_pstack reset_up_b2 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Nreset_request2_pdn reset_request2 reset_dn_b2 reset_request2_pstack VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay

* copy 2 reset delay
Nreset2_delay1_n reset2_delay1 reset_request2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset2_delay1_load reset2_delay1 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset2_delay2_n reset2_delay2 reset2_delay1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin trims the delay to the middle of the window
Nreset2_delay2_p reset2_delay2 reset2_delay1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset2_delay3_n reset2_delay3 reset2_delay2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset2_delay3_load reset2_delay3 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset2_delay4_n reset2_delay4 reset2_delay3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ load on the ratioed stage
Nreset2_delay4_p reset2_delay4 reset2_delay3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset2_delay5_n reset2_delay5 reset2_delay4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset2_delay5_load reset2_delay5 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset2_delay6_n reset2_delay6 reset2_delay5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ load on the ratioed stage
Nreset2_delay6_p reset2_delay6 reset2_delay5 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset2_delay7_n reset2_delay7 reset2_delay6 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset2_delay7_load reset2_delay7 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset

* copy 2 reset with rstb
Nreset2_pdelay reset2 reset2_delay7 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the reset of two flip-flops
Nreset2_prstb reset2 RSTB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static hold only
Nreset2_ndelay reset2 reset2_delay7 reset2_nstack VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset
Nreset2_nrstb reset2_nstack RSTB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset

* copy 3 reset voter
Nreset_up_b3_na reset_up_b3 up_q1 reset_up_b3_n1 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_nb reset_up_b3_n1 up_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_nc reset_up_b3 up_q3 reset_up_b3_n2 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_nac reset_up_b3_n2 up_q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_nbc reset_up_b3_n2 up_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_pa reset_up_b3 up_q1 reset_up_b3_p1 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_pb reset_up_b3_p1 up_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_pc reset_up_b3 up_q3 reset_up_b3_p2 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_pac reset_up_b3_p2 up_q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_up_b3_pbc reset_up_b3_p2 up_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_na reset_dn_b3 dn_q1 reset_dn_b3_n1 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_nb reset_dn_b3_n1 dn_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_nc reset_dn_b3 dn_q3 reset_dn_b3_n2 VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_nac reset_dn_b3_n2 dn_q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_nbc reset_dn_b3_n2 dn_q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_pa reset_dn_b3 dn_q1 reset_dn_b3_p1 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_pb reset_dn_b3_p1 dn_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_pc reset_dn_b3 dn_q3 reset_dn_b3_p2 VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_pac reset_dn_b3_p2 dn_q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_dn_b3_pbc reset_dn_b3_p2 dn_q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ smallest, three voters load each q
Nreset_request3_nup reset_request3 reset_up_b3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request3_ndn reset_request3 reset_dn_b3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request3_pup reset_request3_pstack reset_up_b3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Nreset_request3_pdn reset_request3 reset_dn_b3 reset_request3_pstack VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay

* copy 3 reset delay
Nreset3_delay1_n reset3_delay1 reset_request3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset3_delay1_load reset3_delay1 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset3_delay2_n reset3_delay2 reset3_delay1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin trims the delay to the middle of the window
Nreset3_delay2_p reset3_delay2 reset3_delay1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset3_delay3_n reset3_delay3 reset3_delay2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset3_delay3_load reset3_delay3 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset3_delay4_n reset3_delay4 reset3_delay3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ load on the ratioed stage
Nreset3_delay4_p reset3_delay4 reset3_delay3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset3_delay5_n reset3_delay5 reset3_delay4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset3_delay5_load reset3_delay5 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Nreset3_delay6_n reset3_delay6 reset3_delay5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ load on the ratioed stage
Nreset3_delay6_p reset3_delay6 reset3_delay5 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Nreset3_delay7_n reset3_delay7 reset3_delay6 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Nreset3_delay7_load reset3_delay7 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset

* copy 3 reset with rstb
Nreset3_pdelay reset3 reset3_delay7 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the reset of two flip-flops
Nreset3_prstb reset3 RSTB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static hold only
Nreset3_ndelay reset3 reset3_delay7 reset3_nstack VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset
Nreset3_nrstb reset3_nstack RSTB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset

* wire load
Cw_up_clock_b1 up_clock_b1 0 {cwire}
Cw_up_clock1 up_clock1 0 {cwire}
Cw_up_m1 up_m1 0 {cwire}
Cw_reset1 reset1 0 {cwire}
Cw_up_m1_nstack up_m1_nstack 0 {cwire}
Cw_up_mb1 up_mb1 0 {cwire}
Cw_up_m1_pstack up_m1_pstack 0 {cwire}
Cw_up_q1 up_q1 0 {cwire}
Cw_up_q1_nstack up_q1_nstack 0 {cwire}
Cw_up_qb1 up_qb1 0 {cwire}
Cw_up_q1_pstack up_q1_pstack 0 {cwire}
Cw_up_q1_pset up_q1_pset 0 {cwire}
Cw_dn_clock_b1 dn_clock_b1 0 {cwire}
Cw_dn_clock1 dn_clock1 0 {cwire}
Cw_dn_m1 dn_m1 0 {cwire}
Cw_dn_m1_nstack dn_m1_nstack 0 {cwire}
Cw_dn_mb1 dn_mb1 0 {cwire}
Cw_dn_m1_pstack dn_m1_pstack 0 {cwire}
Cw_dn_q1 dn_q1 0 {cwire}
Cw_dn_q1_nstack dn_q1_nstack 0 {cwire}
Cw_dn_qb1 dn_qb1 0 {cwire}
Cw_dn_q1_pstack dn_q1_pstack 0 {cwire}
Cw_dn_q1_pset dn_q1_pset 0 {cwire}
Cw_up_clock_b2 up_clock_b2 0 {cwire}
Cw_up_clock2 up_clock2 0 {cwire}
Cw_up_m2 up_m2 0 {cwire}
Cw_reset2 reset2 0 {cwire}
Cw_up_m2_nstack up_m2_nstack 0 {cwire}
Cw_up_mb2 up_mb2 0 {cwire}
Cw_up_m2_pstack up_m2_pstack 0 {cwire}
Cw_up_q2 up_q2 0 {cwire}
Cw_up_q2_nstack up_q2_nstack 0 {cwire}
Cw_up_qb2 up_qb2 0 {cwire}
Cw_up_q2_pstack up_q2_pstack 0 {cwire}
Cw_up_q2_pset up_q2_pset 0 {cwire}
Cw_dn_clock_b2 dn_clock_b2 0 {cwire}
Cw_dn_clock2 dn_clock2 0 {cwire}
Cw_dn_m2 dn_m2 0 {cwire}
Cw_dn_m2_nstack dn_m2_nstack 0 {cwire}
Cw_dn_mb2 dn_mb2 0 {cwire}
Cw_dn_m2_pstack dn_m2_pstack 0 {cwire}
Cw_dn_q2 dn_q2 0 {cwire}
Cw_dn_q2_nstack dn_q2_nstack 0 {cwire}
Cw_dn_qb2 dn_qb2 0 {cwire}
Cw_dn_q2_pstack dn_q2_pstack 0 {cwire}
Cw_dn_q2_pset dn_q2_pset 0 {cwire}
Cw_up_clock_b3 up_clock_b3 0 {cwire}
Cw_up_clock3 up_clock3 0 {cwire}
Cw_up_m3 up_m3 0 {cwire}
Cw_reset3 reset3 0 {cwire}
Cw_up_m3_nstack up_m3_nstack 0 {cwire}
Cw_up_mb3 up_mb3 0 {cwire}
Cw_up_m3_pstack up_m3_pstack 0 {cwire}
Cw_up_q3 up_q3 0 {cwire}
Cw_up_q3_nstack up_q3_nstack 0 {cwire}
Cw_up_qb3 up_qb3 0 {cwire}
Cw_up_q3_pstack up_q3_pstack 0 {cwire}
Cw_up_q3_pset up_q3_pset 0 {cwire}
Cw_dn_clock_b3 dn_clock_b3 0 {cwire}
Cw_dn_clock3 dn_clock3 0 {cwire}
Cw_dn_m3 dn_m3 0 {cwire}
Cw_dn_m3_nstack dn_m3_nstack 0 {cwire}
Cw_dn_mb3 dn_mb3 0 {cwire}
Cw_dn_m3_pstack dn_m3_pstack 0 {cwire}
Cw_dn_q3 dn_q3 0 {cwire}
Cw_dn_q3_nstack dn_q3_nstack 0 {cwire}
Cw_dn_qb3 dn_qb3 0 {cwire}
Cw_dn_q3_pstack dn_q3_pstack 0 {cwire}
Cw_dn_q3_pset dn_q3_pset 0 {cwire}
Cw_up_vote_b up_vote_b 0 {cwire}
Cw_up_vote_b_n1 up_vote_b_n1 0 {cwire}
Cw_up_vote_b_n2 up_vote_b_n2 0 {cwire}
Cw_up_vote_b_p1 up_vote_b_p1 0 {cwire}
Cw_up_vote_b_p2 up_vote_b_p2 0 {cwire}
Cw_dn_vote_b dn_vote_b 0 {cwire}
Cw_dn_vote_b_n1 dn_vote_b_n1 0 {cwire}
Cw_dn_vote_b_n2 dn_vote_b_n2 0 {cwire}
Cw_dn_vote_b_p1 dn_vote_b_p1 0 {cwire}
Cw_dn_vote_b_p2 dn_vote_b_p2 0 {cwire}
Cw_reset_up_b1 reset_up_b1 0 {cwire}
Cw_reset_up_b1_n1 reset_up_b1_n1 0 {cwire}
Cw_reset_up_b1_n2 reset_up_b1_n2 0 {cwire}
Cw_reset_up_b1_p1 reset_up_b1_p1 0 {cwire}
Cw_reset_up_b1_p2 reset_up_b1_p2 0 {cwire}
Cw_reset_dn_b1 reset_dn_b1 0 {cwire}
Cw_reset_dn_b1_n1 reset_dn_b1_n1 0 {cwire}
Cw_reset_dn_b1_n2 reset_dn_b1_n2 0 {cwire}
Cw_reset_dn_b1_p1 reset_dn_b1_p1 0 {cwire}
Cw_reset_dn_b1_p2 reset_dn_b1_p2 0 {cwire}
Cw_reset_request1 reset_request1 0 {cwire}
Cw_reset_request1_pstack reset_request1_pstack 0 {cwire}
Cw_reset1_delay1 reset1_delay1 0 {cwire}
Cw_reset1_delay2 reset1_delay2 0 {cwire}
Cw_reset1_delay3 reset1_delay3 0 {cwire}
Cw_reset1_delay4 reset1_delay4 0 {cwire}
Cw_reset1_delay5 reset1_delay5 0 {cwire}
Cw_reset1_delay6 reset1_delay6 0 {cwire}
Cw_reset1_delay7 reset1_delay7 0 {cwire}
Cw_reset1_nstack reset1_nstack 0 {cwire}
Cw_reset_up_b2 reset_up_b2 0 {cwire}
Cw_reset_up_b2_n1 reset_up_b2_n1 0 {cwire}
Cw_reset_up_b2_n2 reset_up_b2_n2 0 {cwire}
Cw_reset_up_b2_p1 reset_up_b2_p1 0 {cwire}
Cw_reset_up_b2_p2 reset_up_b2_p2 0 {cwire}
Cw_reset_dn_b2 reset_dn_b2 0 {cwire}
Cw_reset_dn_b2_n1 reset_dn_b2_n1 0 {cwire}
Cw_reset_dn_b2_n2 reset_dn_b2_n2 0 {cwire}
Cw_reset_dn_b2_p1 reset_dn_b2_p1 0 {cwire}
Cw_reset_dn_b2_p2 reset_dn_b2_p2 0 {cwire}
Cw_reset_request2 reset_request2 0 {cwire}
Cw_reset_request2_pstack reset_request2_pstack 0 {cwire}
Cw_reset2_delay1 reset2_delay1 0 {cwire}
Cw_reset2_delay2 reset2_delay2 0 {cwire}
Cw_reset2_delay3 reset2_delay3 0 {cwire}
Cw_reset2_delay4 reset2_delay4 0 {cwire}
Cw_reset2_delay5 reset2_delay5 0 {cwire}
Cw_reset2_delay6 reset2_delay6 0 {cwire}
Cw_reset2_delay7 reset2_delay7 0 {cwire}
Cw_reset2_nstack reset2_nstack 0 {cwire}
Cw_reset_up_b3 reset_up_b3 0 {cwire}
Cw_reset_up_b3_n1 reset_up_b3_n1 0 {cwire}
Cw_reset_up_b3_n2 reset_up_b3_n2 0 {cwire}
Cw_reset_up_b3_p1 reset_up_b3_p1 0 {cwire}
Cw_reset_up_b3_p2 reset_up_b3_p2 0 {cwire}
Cw_reset_dn_b3 reset_dn_b3 0 {cwire}
Cw_reset_dn_b3_n1 reset_dn_b3_n1 0 {cwire}
Cw_reset_dn_b3_n2 reset_dn_b3_n2 0 {cwire}
Cw_reset_dn_b3_p1 reset_dn_b3_p1 0 {cwire}
Cw_reset_dn_b3_p2 reset_dn_b3_p2 0 {cwire}
Cw_reset_request3 reset_request3 0 {cwire}
Cw_reset_request3_pstack reset_request3_pstack 0 {cwire}
Cw_reset3_delay1 reset3_delay1 0 {cwire}
Cw_reset3_delay2 reset3_delay2 0 {cwire}
Cw_reset3_delay3 reset3_delay3 0 {cwire}
Cw_reset3_delay4 reset3_delay4 0 {cwire}
Cw_reset3_delay5 reset3_delay5 0 {cwire}
Cw_reset3_delay6 reset3_delay6 0 {cwire}
Cw_reset3_delay7 reset3_delay7 0 {cwire}
Cw_reset3_nstack reset3_nstack 0 {cwire}
.ends errant_pfd
