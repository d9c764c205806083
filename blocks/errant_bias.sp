* bias generator, iref = 0.3 vdd / rset, the ring's vbp and the calibration ladder

.subckt errant_bias EN FORCE IREF VBP VMID VCALLO VCALHI VDD VSS

* enables
Nenb_n enb EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nenb_p enb EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nforceb_n forceb FORCE VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nforceb_p forceb FORCE VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic

* ring load bias, vbp = vdd less the gate drive of a diode copy of the ring's fixed load
* the copy runs from a threshold-referenced current, vgs(nvt_sense) / rvt. the devices of the reference
* and the copy are split into small lines, in parallel or stacked, because each line draws its own offset
* and the copy's gate drive moves with every one of them. the reference stays on while EN is low, so the
* 20 pF is charged when the ring starts
* vbp is the diode node through 100k into the 20 pF, a pole near 80 khz that keeps the reference's
* flicker noise out of the loop band. the bypass shorts the resistor while EN is low, so vbp settles
* within about 2 us of power-up instead of 13 us
Nvt_sense0 vt_gate vt_source VSS VSS nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ its vgs sits across rvt, 1-fin lines so the current drifts less with temperature
Nvt_sense1 vt_gate vt_source VSS VSS nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_sense0
Nvt_follow0 vt_pdiode vt_gate vt_source VSS nmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ wide, so vt_gate stays low enough for the mirror at -40 c
Rvt vt_source VSS {22k*rscale} $ vgs over 22k
* a current from vdd into the resistor node takes that much off the mirror as vdd rises, which cancels
* the ring's own rise of about 0.04% a mV
Rvt_push VDD vt_source {300k*rscale} $ adds a vdd share that cancels the ring's own pushing
Nvt_pdiode0_a vt_pdiode vt_pdiode vt_pdiode0mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2-fin lines in eight stacks, so 24 offsets average
Nvt_pdiode0_b vt_pdiode0mid vt_pdiode vt_pdiode0low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2-fin lines in eight stacks, so 24 offsets average
Nvt_pdiode0_c vt_pdiode0low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2-fin lines in eight stacks, so 24 offsets average
Nvt_pdiode1_a vt_pdiode vt_pdiode vt_pdiode1mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode1_b vt_pdiode1mid vt_pdiode vt_pdiode1low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode1_c vt_pdiode1low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode2_a vt_pdiode vt_pdiode vt_pdiode2mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode2_b vt_pdiode2mid vt_pdiode vt_pdiode2low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode2_c vt_pdiode2low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode3_a vt_pdiode vt_pdiode vt_pdiode3mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode3_b vt_pdiode3mid vt_pdiode vt_pdiode3low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode3_c vt_pdiode3low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode4_a vt_pdiode vt_pdiode vt_pdiode4mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode4_b vt_pdiode4mid vt_pdiode vt_pdiode4low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode4_c vt_pdiode4low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode5_a vt_pdiode vt_pdiode vt_pdiode5mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode5_b vt_pdiode5mid vt_pdiode vt_pdiode5low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode5_c vt_pdiode5low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode6_a vt_pdiode vt_pdiode vt_pdiode6mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode6_b vt_pdiode6mid vt_pdiode vt_pdiode6low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode6_c vt_pdiode6low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode7_a vt_pdiode vt_pdiode vt_pdiode7mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode7_b vt_pdiode7mid vt_pdiode vt_pdiode7low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_pdiode7_c vt_pdiode7low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_mirror0_a vt_gate vt_pdiode vt_mirror0mid VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_mirror0_b vt_mirror0mid vt_pdiode vt_mirror0low VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_mirror0_c vt_mirror0low vt_pdiode VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_mirror1_a vt_gate vt_pdiode vt_mirror1mid VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_mirror1_b vt_mirror1mid vt_pdiode vt_mirror1low VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_mirror1_c vt_mirror1low vt_pdiode VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy0_a vt_ndiode vt_pdiode vt_copy0mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy0_b vt_copy0mid vt_pdiode vt_copy0low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy0_c vt_copy0low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy1_a vt_ndiode vt_pdiode vt_copy1mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy1_b vt_copy1mid vt_pdiode vt_copy1low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy1_c vt_copy1low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy2_a vt_ndiode vt_pdiode vt_copy2mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy2_b vt_copy2mid vt_pdiode vt_copy2low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy2_c vt_copy2low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy3_a vt_ndiode vt_pdiode vt_copy3mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy3_b vt_copy3mid vt_pdiode vt_copy3low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy3_c vt_copy3low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy4_a vt_ndiode vt_pdiode vt_copy4mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy4_b vt_copy4mid vt_pdiode vt_copy4low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy4_c vt_copy4low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy5_a vt_ndiode vt_pdiode vt_copy5mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy5_b vt_copy5mid vt_pdiode vt_copy5low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy5_c vt_copy5low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy6_a vt_ndiode vt_pdiode vt_copy6mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy6_b vt_copy6mid vt_pdiode vt_copy6low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy6_c vt_copy6low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy7_a vt_ndiode vt_pdiode vt_copy7mid VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy7_b vt_copy7mid vt_pdiode vt_copy7low VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_copy7_c vt_copy7low vt_pdiode VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_pdiode0
Nvt_ndiode0_a vt_ndiode vt_ndiode vt_ndiode0mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ three high, a quarter of the sink
Nvt_ndiode0_b vt_ndiode0mid vt_ndiode vt_ndiode0low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ three high, a quarter of the sink
Nvt_ndiode0_c vt_ndiode0low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ three high, a quarter of the sink
Nvt_ndiode1_a vt_ndiode vt_ndiode vt_ndiode1mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_ndiode0
Nvt_ndiode1_b vt_ndiode1mid vt_ndiode vt_ndiode1low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_ndiode0
Nvt_ndiode1_c vt_ndiode1low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvt_ndiode0

* start-up, pulls the mirror on while vt_ndiode is low
Nvt_kick vt_pdiode vt_start VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ off once the reference runs
Nvt_start_sense vt_start vt_ndiode VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ outruns the weak pull-up
Nvt_start_a vt_start VSS vt_starta VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ weak pull-up, three high
Nvt_start_b vt_starta VSS vt_startb VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ weak pull-up, three high
Nvt_start_c vt_startb VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ weak pull-up, three high

* diode copy
Nvbp_diode0 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ copy of nfix_p in 1-fin lines at four times the reference, so the offsets average
Nvbp_diode1 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_diode0
Nvbp_diode2 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_diode0
Nvbp_diode3 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_diode0
Nvbp_diode4 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_diode0
Nvbp_diode5 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_diode0
Nvbp_diode6 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_diode0
Nvbp_diode7 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_diode0
Nvbp_sink0_a vbp_copy vt_ndiode vbp_sink0mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ three high, its drain follows vdd
Nvbp_sink0_b vbp_sink0mid vt_ndiode vbp_sink0low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ three high, its drain follows vdd
Nvbp_sink0_c vbp_sink0low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ three high, its drain follows vdd
Nvbp_sink1_a vbp_copy vt_ndiode vbp_sink1mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink1_b vbp_sink1mid vt_ndiode vbp_sink1low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink1_c vbp_sink1low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink2_a vbp_copy vt_ndiode vbp_sink2mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink2_b vbp_sink2mid vt_ndiode vbp_sink2low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink2_c vbp_sink2low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink3_a vbp_copy vt_ndiode vbp_sink3mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink3_b vbp_sink3mid vt_ndiode vbp_sink3low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink3_c vbp_sink3low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink4_a vbp_copy vt_ndiode vbp_sink4mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink4_b vbp_sink4mid vt_ndiode vbp_sink4low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink4_c vbp_sink4low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink5_a vbp_copy vt_ndiode vbp_sink5mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink5_b vbp_sink5mid vt_ndiode vbp_sink5low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink5_c vbp_sink5low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink6_a vbp_copy vt_ndiode vbp_sink6mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink6_b vbp_sink6mid vt_ndiode vbp_sink6low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink6_c vbp_sink6low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink7_a vbp_copy vt_ndiode vbp_sink7mid VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink7_b vbp_sink7mid vt_ndiode vbp_sink7low VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0
Nvbp_sink7_c vbp_sink7low vt_ndiode VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvbp_sink0

* noise filter
* the loads' gate leakage, under 1 na at 125 c, drops less than 0.1 mV on the resistor
Rvbp vbp_copy VBP {100k*rscale} $ with cvbp puts the vbp pole near 80 khz, below the loop band
Cvbp VBP VDD {20p*cscale} $ returned to vdd so vbp follows the supply steps
Nvbp_bypass vbp_copy enb VBP VSS nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a few kohm while EN is low, slvt for 0.665 v at -40 c

Cw_vt_gate vt_gate 0 {cwire}
Cw_vt_source vt_source 0 {cwire}
Cw_vt_pdiode vt_pdiode 0 {cwire}
Cw_vt_ndiode vt_ndiode 0 {cwire}
Cw_vt_start vt_start 0 {cwire}
Cw_vt_starta vt_starta 0 {cwire}
Cw_vt_startb vt_startb 0 {cwire}
Cw_vbp_copy vbp_copy 0 {cwire}
Cw_vt_pdiode0mid vt_pdiode0mid 0 {cwire}
Cw_vt_pdiode0low vt_pdiode0low 0 {cwire}
Cw_vt_pdiode1mid vt_pdiode1mid 0 {cwire}
Cw_vt_pdiode1low vt_pdiode1low 0 {cwire}
Cw_vt_pdiode2mid vt_pdiode2mid 0 {cwire}
Cw_vt_pdiode2low vt_pdiode2low 0 {cwire}
Cw_vt_pdiode3mid vt_pdiode3mid 0 {cwire}
Cw_vt_pdiode3low vt_pdiode3low 0 {cwire}
Cw_vt_pdiode4mid vt_pdiode4mid 0 {cwire}
Cw_vt_pdiode4low vt_pdiode4low 0 {cwire}
Cw_vt_pdiode5mid vt_pdiode5mid 0 {cwire}
Cw_vt_pdiode5low vt_pdiode5low 0 {cwire}
Cw_vt_pdiode6mid vt_pdiode6mid 0 {cwire}
Cw_vt_pdiode6low vt_pdiode6low 0 {cwire}
Cw_vt_pdiode7mid vt_pdiode7mid 0 {cwire}
Cw_vt_pdiode7low vt_pdiode7low 0 {cwire}
Cw_vt_copy0mid vt_copy0mid 0 {cwire}
Cw_vt_copy0low vt_copy0low 0 {cwire}
Cw_vt_copy1mid vt_copy1mid 0 {cwire}
Cw_vt_copy1low vt_copy1low 0 {cwire}
Cw_vt_copy2mid vt_copy2mid 0 {cwire}
Cw_vt_copy2low vt_copy2low 0 {cwire}
Cw_vt_copy3mid vt_copy3mid 0 {cwire}
Cw_vt_copy3low vt_copy3low 0 {cwire}
Cw_vt_copy4mid vt_copy4mid 0 {cwire}
Cw_vt_copy4low vt_copy4low 0 {cwire}
Cw_vt_copy5mid vt_copy5mid 0 {cwire}
Cw_vt_copy5low vt_copy5low 0 {cwire}
Cw_vt_copy6mid vt_copy6mid 0 {cwire}
Cw_vt_copy6low vt_copy6low 0 {cwire}
Cw_vt_copy7mid vt_copy7mid 0 {cwire}
Cw_vt_copy7low vt_copy7low 0 {cwire}
Cw_vt_ndiode0mid vt_ndiode0mid 0 {cwire}
Cw_vt_ndiode0low vt_ndiode0low 0 {cwire}
Cw_vt_ndiode1mid vt_ndiode1mid 0 {cwire}
Cw_vt_ndiode1low vt_ndiode1low 0 {cwire}
Cw_vt_mirror0mid vt_mirror0mid 0 {cwire}
Cw_vt_mirror0low vt_mirror0low 0 {cwire}
Cw_vt_mirror1mid vt_mirror1mid 0 {cwire}
Cw_vt_mirror1low vt_mirror1low 0 {cwire}
Cw_vbp_sink0mid vbp_sink0mid 0 {cwire}
Cw_vbp_sink0low vbp_sink0low 0 {cwire}
Cw_vbp_sink1mid vbp_sink1mid 0 {cwire}
Cw_vbp_sink1low vbp_sink1low 0 {cwire}
Cw_vbp_sink2mid vbp_sink2mid 0 {cwire}
Cw_vbp_sink2low vbp_sink2low 0 {cwire}
Cw_vbp_sink3mid vbp_sink3mid 0 {cwire}
Cw_vbp_sink3low vbp_sink3low 0 {cwire}
Cw_vbp_sink4mid vbp_sink4mid 0 {cwire}
Cw_vbp_sink4low vbp_sink4low 0 {cwire}
Cw_vbp_sink5mid vbp_sink5mid 0 {cwire}
Cw_vbp_sink5low vbp_sink5low 0 {cwire}
Cw_vbp_sink6mid vbp_sink6mid 0 {cwire}
Cw_vbp_sink6low vbp_sink6low 0 {cwire}
Cw_vbp_sink7mid vbp_sink7mid 0 {cwire}
Cw_vbp_sink7low vbp_sink7low 0 {cwire}

* reference voltage, 0.3 vdd
Rref_top VDD vref {70k*rscale} $ vref = 0.3 vdd
Rref_bottom vref VSS {30k*rscale} $ vref = 0.3 vdd

* amplifier holding vref across rset
* the tail is biased from a resistor of its own, so it does not follow the ring's vbp
Ntailbias tailbias tailbias VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ diode, about 4 uA from the resistor
Rtailbias tailbias tailbiasr {100k*rscale} $ tail bias of its own, off vbp
Ntailbias_en tailbiasr EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ no bias current while disabled
Ntail_en tailsw enb VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ off while disabled
Ntail tail tailbias tailsw VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ about 4 uA, copies the diode
Npair_l0 pairl1 sense tail VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four high, each device's offset counts a quarter
Npair_l1 pairl2 sense pairl1 VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four high, each device's offset counts a quarter
Npair_l2 pairl3 sense pairl2 VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four high, each device's offset counts a quarter
Npair_l3 left sense pairl3 VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four high, each device's offset counts a quarter
Npair_r0 pairr1 vref tail VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four high, each device's offset counts a quarter
Npair_r1 pairr2 vref pairr1 VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four high, each device's offset counts a quarter
Npair_r2 pairr3 vref pairr2 VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four high, each device's offset counts a quarter
Npair_r3 drive vref pairr3 VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ four high, each device's offset counts a quarter
Nload_l0 left left loadlmid VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, two high and degenerated against its offset
Nload_l1 loadlmid left loadl VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, two high and degenerated against its offset
Nload_r0 drive left loadrmid VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, two high and degenerated against its offset
Nload_r1 loadrmid left loadr VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirror load, two high and degenerated against its offset
Rload_l loadl VSS {40k*rscale} $ degenerates the load mirror against its offset
Rload_r loadr VSS {40k*rscale} $ degenerates the load mirror against its offset
Ndrive_off drive EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds both current stacks off while disabled

* reference current, drawn by a pmos stack whose twin feeds the pump
* both stacks share the amplifier's gate drive and drop about 0.15 v on equal resistors, which set the
* copy ratio. eight device lines a stack average their offsets, a diode between the two would need
* more headroom than 0.665 v leaves
Nset_0 sense drive set1 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, twin of the output stack
Nset_1 set1 drive set2 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, twin of the output stack
Nset_2 set2 drive set3 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, twin of the output stack
Nset_3 set3 drive set4 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, twin of the output stack
Nset_4 set4 drive set5 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, twin of the output stack
Nset_5 set5 drive set6 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, twin of the output stack
Nset_6 set6 drive set7 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, twin of the output stack
Nset_7 set7 drive setdeg VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, twin of the output stack
Rsetdeg VDD setdeg {15k*rscale} $ as rout, so the resistors set the copy ratio
Rset sense VSS {19.7k*rscale} $ iref = 0.3 vdd over rset, the filter resistor's kind so icp r1 tracks
Nout_0 IREF drive out1 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, 12 fins keep it in saturation above the pump's diode
Nout_1 out1 drive out2 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, 12 fins keep it in saturation above the pump's diode
Nout_2 out2 drive out3 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, 12 fins keep it in saturation above the pump's diode
Nout_3 out3 drive out4 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, 12 fins keep it in saturation above the pump's diode
Nout_4 out4 drive out5 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, 12 fins keep it in saturation above the pump's diode
Nout_5 out5 drive out6 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, 12 fins keep it in saturation above the pump's diode
Nout_6 out6 drive out7 VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, 12 fins keep it in saturation above the pump's diode
Nout_7 out7 drive outdeg VDD pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ eight high, 12 fins keep it in saturation above the pump's diode
Rout VDD outdeg {15k*rscale} $ degenerates the output stack against its offset
Niref_off IREF enb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds the pump's reference low while disabled

* calibration ladder, taps at 0.27, 0.43 and 0.59 vdd, on only while forcing
* 600 ohm in all, so c1 reaches vcalhi within the 16-cycle trim wait, about 1.1 ma at tt
* the ladder rests at vss while forcing is off, so no tap or select switch is left floating
Nladder_top ladtop forceb VDD VDD pmos_slvt l=20n nfin=384 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ about 17 ohm, counted in the top resistor
Rladder_a ladtop VCALHI {228*rscale} $ 600 ohm in all, so the forced nodes settle inside the 16-cycle wait
Rladder_b VCALHI VMID {96*rscale} $ vcalhi to vmid, taps at 0.59, 0.43 and 0.27 vdd
Rladder_c VMID VCALLO {96*rscale} $ vmid to vcallo, vcalhi - vcallo = 0.32 vdd
Rladder_d VCALLO VSS {162*rscale} $ vcallo at 0.27 vdd

* wire load
Cw_enb enb 0 {cwire}
Cw_forceb forceb 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_tailsw tailsw 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_left left 0 {cwire}
Cw_loadl loadl 0 {cwire}
Cw_loadr loadr 0 {cwire}
Cw_tailbias tailbias 0 {cwire}
Cw_tailbiasr tailbiasr 0 {cwire}
Cw_outdeg outdeg 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_sense sense 0 {cwire}
Cw_pairl1 pairl1 0 {cwire}
Cw_pairl2 pairl2 0 {cwire}
Cw_pairl3 pairl3 0 {cwire}
Cw_pairr1 pairr1 0 {cwire}
Cw_pairr2 pairr2 0 {cwire}
Cw_pairr3 pairr3 0 {cwire}
Cw_loadlmid loadlmid 0 {cwire}
Cw_loadrmid loadrmid 0 {cwire}
Cw_setdeg setdeg 0 {cwire}
Cw_set1 set1 0 {cwire}
Cw_set2 set2 0 {cwire}
Cw_set3 set3 0 {cwire}
Cw_set4 set4 0 {cwire}
Cw_set5 set5 0 {cwire}
Cw_set6 set6 0 {cwire}
Cw_set7 set7 0 {cwire}
Cw_out1 out1 0 {cwire}
Cw_out2 out2 0 {cwire}
Cw_out3 out3 0 {cwire}
Cw_out4 out4 0 {cwire}
Cw_out5 out5 0 {cwire}
Cw_out6 out6 0 {cwire}
Cw_out7 out7 0 {cwire}
Cw_ladtop ladtop 0 {cwire}
.ends errant_bias
