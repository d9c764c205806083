* differential to cmos clock buffer

.subckt errant_buffer INP INN OUT VDD VSS

* ac coupling
Cin_p INP gate_p {1.5f*cscale} $ coupling, large against the inverter gate
Cin_n INN gate_n {1.5f*cscale} $ coupling, large against the inverter gate

* self-biased input inverters
* the inverter's gain divides 500k as seen from the gate (miller), so the coupling corner lies at 0.47 to
* 0.94 ghz over the corners, and 0.87 or more of the ring's swing reaches the gate at 2.5 ghz
Rbias_p stage_p gate_p {500k*rscale} $ self-bias, keeps the square wave fed back to the gate small
Rbias_n stage_n gate_n {500k*rscale} $ self-bias, keeps the square wave fed back to the gate small
Nsense_p_n stage_p gate_p VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 fins: flips the cross pair at 60 mv input
Nsense_p_p stage_p gate_p VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 fins: flips the cross pair at 60 mv input
Nsense_n_n stage_n gate_n VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 fins: flips the cross pair at 60 mv input
Nsense_n_p stage_n gate_n VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 fins: flips the cross pair at 60 mv input

* weak cross-coupled pair
Ncross_p_n stage_n stage_p VSS VSS nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ rvt, half the input stage, no lock-up at small swing
Ncross_p_p stage_n stage_p VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ rvt, half the input stage, no lock-up at small swing
Ncross_n_n stage_p stage_n VSS VSS nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ rvt, half the input stage, no lock-up at small swing
Ncross_n_p stage_p stage_n VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ rvt, half the input stage, no lock-up at small swing

* second stage
Nmid_p_n mid_p stage_p VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ loads stage_p like stage_n
Nmid_p_p mid_p stage_p VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ loads stage_p like stage_n
Nmid_n_n mid_n stage_n VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fanout 3 to the driver
Nmid_n_p mid_n stage_n VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fanout 3 to the driver

* output driver
Nout_n OUT mid_n VSS VSS nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 24 ps fall into 8 ff at ss
Nout_p OUT mid_n VDD VDD pmos_lvt l=20n nfin=9 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1.5x the nmos evens the duty at every corner

Cw_gate_p gate_p 0 {cwire}
Cw_gate_n gate_n 0 {cwire}
Cw_stage_p stage_p 0 {cwire}
Cw_stage_n stage_n 0 {cwire}
Cw_mid_p mid_p 0 {cwire}
Cw_mid_n mid_n 0 {cwire}
.ends errant_buffer
