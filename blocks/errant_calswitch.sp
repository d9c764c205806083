* forcing switches for vctrl and vz, tap chosen by vsel

.subckt errant_calswitch VCTRL VZ VMID VCALLO VCALHI VSEL1 VSEL0 FORCE VDD VSS

* inverted controls
Nforceb_n forceb FORCE VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nforceb_p forceb FORCE VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nsel1b_n sel1b VSEL1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nsel1b_p sel1b VSEL1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nsel0b_n sel0b VSEL0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nsel0b_p sel0b VSEL0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic

* tap select, 00 and 11 mid, 01 lo, 10 hi
Nlowmux_mid_n lowtap sel0b VMID VSS nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Nlowmux_mid_p lowtap VSEL0 VMID VDD pmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Nlowmux_lo_n lowtap VSEL0 VCALLO VSS nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Nlowmux_lo_p lowtap sel0b VCALLO VDD pmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Nhighmux_hi_n hightap sel0b VCALHI VSS nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Nhighmux_hi_p hightap VSEL0 VCALHI VDD pmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Nhighmux_mid_n hightap VSEL0 VMID VSS nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Nhighmux_mid_p hightap sel0b VMID VDD pmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Ntapmux_low_n vforce sel1b lowtap VSS nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Ntapmux_low_p vforce VSEL1 lowtap VDD pmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Ntapmux_high_n vforce VSEL1 hightap VSS nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi
Ntapmux_high_p vforce sel1b hightap VDD pmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt, off vctrl, about 45 ohm at ss and vcalhi

* force switches, two in series a side
* while forcing is off the middle nodes rest at vrest, near the filter voltage and clear of both
* rails, so the filter-side pair sees reverse gate drive on both devices and only millivolts across it.
* the outer pair's leakage to the grounded ladder is drawn from the divider and not from the filter
Nvz_n VZ FORCE vzmid VSS nmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ carries c1, about 120 ohm at ss and vcalhi, no wider because its channel charge lands on c1 when FORCE falls
Nvz_p VZ forceb vzmid VDD pmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ carries c1, about 120 ohm at ss and vcalhi, no wider because its channel charge lands on c1 when FORCE falls
Nvz_outer_n vzmid FORCE vforce VSS nmos_rvt l=20n nfin=384 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ twice nvz_n, so the pair adds about 60 ohm, rvt so the divider holds vzmid against its leakage
Nvz_outer_p vzmid forceb vforce VDD pmos_rvt l=20n nfin=384 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ twice nvz_p, as nvz_outer_n
Nvctrl_n VCTRL FORCE vctrlmid VSS nmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ carries c2 alone, so half the vz pair
Nvctrl_p VCTRL forceb vctrlmid VDD pmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ carries c2 alone, so half the vz pair
Nvctrl_outer_n vctrlmid FORCE vforce VSS nmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ twice nvctrl_n, as nvz_outer_n
Nvctrl_outer_p vctrlmid forceb vforce VDD pmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ twice nvctrl_p, as nvz_outer_n

* middle node rest
Nvzrest_n vzmid forceb vrest VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a few kohm, far below the divider's 96 kohm
Nvzrest_p vzmid FORCE vrest VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a few kohm, far below the divider's 96 kohm
Nvctrlrest_n vctrlmid forceb vrest VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvzrest_n
Nvctrlrest_p vctrlmid FORCE vrest VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nvzrest_p
Rrest_top VDD vrest {240k*rscale} $ vrest at 0.4 vdd, near the lock point of every corner
Rrest_bottom vrest VSS {160k*rscale} $ 96 kohm seen from vrest, so the outer pairs' 0.15 ua at ss moves it about 15 mv

* wire load
Cw_forceb forceb 0 {cwire}
Cw_sel1b sel1b 0 {cwire}
Cw_sel0b sel0b 0 {cwire}
Cw_lowtap lowtap 0 {cwire}
Cw_hightap hightap 0 {cwire}
Cw_vforce vforce 0 {cwire}
Cw_vzmid vzmid 0 {cwire}
Cw_vctrlmid vctrlmid 0 {cwire}
Cw_vrest vrest 0 {cwire}
.ends errant_calswitch
