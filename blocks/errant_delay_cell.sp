.subckt errant_delay_cell INP INN OUTP OUTN VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD VSS
* pair and tail
Ntail TAIL VBN VSS VSS nmos_rvt l=20n nfin=160 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ rvt and wide, so it stays in saturation under the pair and vbn sits high enough for the replica's amplifier
Nin_p OUTN INP TAIL VSS nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt and wide, near weak inversion for the gm that a loop gain of 4 needs at 125 c
Nin_n OUTP INN TAIL VSS nmos_slvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches nin_p

* symmetric loads, fixed pair at vbp
Nfix_p OUTP VBP VDD VDD pmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ lvt near its zero-tc bias, keeps the corner spread low
Ndio_p OUTP OUTP VDD VDD pmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches nfix_p for a symmetric load
Nfix_n OUTN VBP VDD VDD pmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nfix_p
Ndio_n OUTN OUTN VDD VDD pmos_lvt l=20n nfin=72 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as ndio_p

* control pair
Nctl_p OUTP VCTRL VDD VDD pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt for a straight tuning curve, 16 fins for the band span that calibration needs at ss and 125 c
Nctl_n OUTN VCTRL VDD VDD pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nctl_p

* band bank, band bit high adds capacitance
* the fixed part sets the fastest band, because the stage alone would run near 40 GHz
Cfix_p OUTP VSS {50f*cscale} $ fixed part of the bank, recentred from the corner tables
Cb0_p OUTP SW0_P {13f*cscale} $ band bit 0, 13 ff so the slowest band reaches 2.5 ghz at ff and 125 c
Cb1_p OUTP SW1_P {26f*cscale} $ band bit 1, binary weight
Cb2_p OUTP SW2_P {52f*cscale} $ band bit 2, binary weight
Cb3_p OUTP SW3_P {104f*cscale} $ band bit 3, binary weight
Nsw0_p SW0_P BAND0 VSS VSS nmos_rvt l=20n nfin=24 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ low resistance, the switches' loss cut the loop gain in the middle bands
Nsw1_p SW1_P BAND1 VSS VSS nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fins follow the weight
Nsw2_p SW2_P BAND2 VSS VSS nmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fins follow the weight
Nsw3_p SW3_P BAND3 VSS VSS nmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fins follow the weight
Cfix_n OUTN VSS {50f*cscale} $ fixed part of the bank, recentred from the corner tables
Cb0_n OUTN SW0_N {13f*cscale} $ band bit 0, 13 ff so the slowest band reaches 2.5 ghz at ff and 125 c
Cb1_n OUTN SW1_N {26f*cscale} $ band bit 1, binary weight
Cb2_n OUTN SW2_N {52f*cscale} $ band bit 2, binary weight
Cb3_n OUTN SW3_N {104f*cscale} $ band bit 3, binary weight
Nsw0_n SW0_N BAND0 VSS VSS nmos_rvt l=20n nfin=24 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nsw0_p
Nsw1_n SW1_N BAND1 VSS VSS nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nsw1_p
Nsw2_n SW2_N BAND2 VSS VSS nmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nsw2_p
Nsw3_n SW3_N BAND3 VSS VSS nmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ as nsw3_p

* wire load
Cw_tail TAIL 0 {cwire}
Cw_sw0_p SW0_P 0 {cwire}
Cw_sw1_p SW1_P 0 {cwire}
Cw_sw2_p SW2_P 0 {cwire}
Cw_sw3_p SW3_P 0 {cwire}
Cw_sw0_n SW0_N 0 {cwire}
Cw_sw1_n SW1_N 0 {cwire}
Cw_sw2_n SW2_N 0 {cwire}
Cw_sw3_n SW3_N 0 {cwire}
.ends errant_delay_cell
