* triple-modular-redundant phase-frequency detector

* flip-flop with d tied high
.subckt errant_pfd_flop CLK RESET Q VDD VSS
Nclock_b_n clock_b CLK VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Nclock_b_p clock_b CLK VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slave gate and master clock inverter
Nclock_n clock clock_b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes
Nclock_p clock clock_b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one gate, opens the master after the slave closes

* master
Nm_nreset m RESET VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears the master within the reset pulse
Nm_nclock m clock m_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Nm_nmb m_nstack mb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, holds m low in the high phase
Nm_preset m_pstack RESET VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Nm_pclock m clock m_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sets m in the low phase
Nm_pmb m mb m_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds m high
Nmb_n mb m VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates
Nmb_p mb m VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feeds three gates

* slave
Nq_nreset Q RESET VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ clears q against the voters' gate load
Nq_nclock Q clock_b q_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nq_nmb Q mb q_nstack VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nq_nqb q_nstack qb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q low
Nq_preset q_pstack RESET VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nq_pclock q_pset clock_b q_pstack VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nq_pmb Q mb q_pset VDD pmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stack of three sets q, clock to q about 20 ps
Nq_pqb Q qb q_pstack VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds q high
Nqb_n qb Q VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only
Nqb_p qb Q VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ feedback only

Cw_clock_b clock_b 0 {cwire}
Cw_clock clock 0 {cwire}
Cw_m m 0 {cwire}
Cw_m_nstack m_nstack 0 {cwire}
Cw_m_pstack m_pstack 0 {cwire}
Cw_mb mb 0 {cwire}
Cw_q_nstack q_nstack 0 {cwire}
Cw_q_pstack q_pstack 0 {cwire}
Cw_q_pset q_pset 0 {cwire}
Cw_qb qb 0 {cwire}
.ends errant_pfd_flop

* inverted majority of three
.subckt errant_pfd_vote A B C Y VDD VSS nfins=1 pfins=1
Nna Y A n1 VSS nmos_lvt l=20n nfin={nfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Nnb n1 B VSS VSS nmos_lvt l=20n nfin={nfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Nnc Y C n2 VSS nmos_lvt l=20n nfin={nfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Nnac n2 A VSS VSS nmos_lvt l=20n nfin={nfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Nnbc n2 B VSS VSS nmos_lvt l=20n nfin={nfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Npa Y A p1 VDD pmos_lvt l=20n nfin={pfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Npb p1 B VDD VDD pmos_lvt l=20n nfin={pfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Npc Y C p2 VDD pmos_lvt l=20n nfin={pfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Npac p2 A VDD VDD pmos_lvt l=20n nfin={pfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance
Npbc p2 B VDD VDD pmos_lvt l=20n nfin={pfins} delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sized by the instance

Cw_n1 n1 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
.ends errant_pfd_vote

* reset delay, inverting
* odd stages pull down against an always-on rvt load, which loses more current than
* the lvt driver at ss and gains more at ff. the delay then spans 57 to 73 ps over
* the corners, where a plain inverter chain spreads 1.6 to 1
.subckt errant_pfd_delay IN OUT VDD VSS
Ndelay1_n delay1 IN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Ndelay1_load delay1 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Ndelay2_n delay2 delay1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin trims the delay to the middle of the window
Ndelay2_p delay2 delay1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Ndelay3_n delay3 delay2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Ndelay3_load delay3 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Ndelay4_n delay4 delay3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ load on the ratioed stage
Ndelay4_p delay4 delay3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Ndelay5_n delay5 delay4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Ndelay5_load delay5 VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset
Ndelay6_n delay6 delay5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ load on the ratioed stage
Ndelay6_p delay6 delay5 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ fast rising edge, loads the ratioed stage
Ndelay7_n OUT delay6 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin against one, sets the delay
Ndelay7_load OUT VSS VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ratioed load, conducts only during reset

Cw_delay1 delay1 0 {cwire}
Cw_delay2 delay2 0 {cwire}
Cw_delay3 delay3 0 {cwire}
Cw_delay4 delay4 0 {cwire}
Cw_delay5 delay5 0 {cwire}
Cw_delay6 delay6 0 {cwire}
.ends errant_pfd_delay

.subckt errant_pfd REF FB RSTB UP2 UP1 UP0 UPB2 UPB1 UPB0 DN2 DN1 DN0 DNB2 DNB1 DNB0 VDD VSS

* state flip-flops, three copies
Xup1 REF reset1 up_q1 VDD VSS errant_pfd_flop
Xdn1 FB reset1 dn_q1 VDD VSS errant_pfd_flop
Xup2 REF reset2 up_q2 VDD VSS errant_pfd_flop
Xdn2 FB reset2 dn_q2 VDD VSS errant_pfd_flop
Xup3 REF reset3 up_q3 VDD VSS errant_pfd_flop
Xdn3 FB reset3 dn_q3 VDD VSS errant_pfd_flop

* output voters
* the inputs rotate between the voters, so each copy's q carries the same load
Xup_vote2 up_q1 up_q2 up_q3 up_vote_b2 VDD VSS errant_pfd_vote nfins=3 pfins=4 $ more than one fin, it drives one input of each of three wide driver gates
Xup_vote1 up_q2 up_q3 up_q1 up_vote_b1 VDD VSS errant_pfd_vote nfins=3 pfins=4 $ more than one fin, it drives one input of each of three wide driver gates
Xup_vote0 up_q3 up_q1 up_q2 up_vote_b0 VDD VSS errant_pfd_vote nfins=3 pfins=4 $ more than one fin, it drives one input of each of three wide driver gates
Xdn_vote2 dn_q1 dn_q2 dn_q3 dn_vote_b2 VDD VSS errant_pfd_vote nfins=3 pfins=4 $ more than one fin, it drives one input of each of three wide driver gates
Xdn_vote1 dn_q2 dn_q3 dn_q1 dn_vote_b1 VDD VSS errant_pfd_vote nfins=3 pfins=4 $ more than one fin, it drives one input of each of three wide driver gates
Xdn_vote0 dn_q3 dn_q1 dn_q2 dn_vote_b0 VDD VSS errant_pfd_vote nfins=3 pfins=4 $ more than one fin, it drives one input of each of three wide driver gates

* output drivers, each drives a third of the pump switches
* the first stage of each driver votes the three voter outputs again, so a hit on a voter output is outvoted
* and only the driver nodes themselves remain, which the wide devices hold
* the switch on vctrl must turn on first and off first on both sides, so a switch node that floats
* while both switches are open settles into the dummy node and not into vctrl. dnb therefore comes
* before dn, the reverse of up and upb
Xup_drive2 up_vote_b2 up_vote_b1 up_vote_b0 UP2 VDD VSS errant_pfd_vote nfins=8 pfins=16 $ a third of the switches and the complement inverter, 8 fins hold it against a 10 fC hit
Xup_drive1 up_vote_b1 up_vote_b0 up_vote_b2 UP1 VDD VSS errant_pfd_vote nfins=8 pfins=16 $ a third of the switches and the complement inverter, 8 fins hold it against a 10 fC hit
Xup_drive0 up_vote_b0 up_vote_b2 up_vote_b1 UP0 VDD VSS errant_pfd_vote nfins=8 pfins=16 $ a third of the switches and the complement inverter, 8 fins hold it against a 10 fC hit
NUPB2_n UPB2 UP2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NUPB2_p UPB2 UP2 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NUPB1_n UPB1 UP1 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NUPB1_p UPB1 UP1 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NUPB0_n UPB0 UP0 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NUPB0_p UPB0 UP0 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
Xdn_drive2 dn_vote_b2 dn_vote_b1 dn_vote_b0 dn_mid2 VDD VSS errant_pfd_vote nfins=8 pfins=16 $ drives the complement inverter, 8 fins hold it against a 10 fC hit and load the voters as the up gates do
Xdn_drive1 dn_vote_b1 dn_vote_b0 dn_vote_b2 dn_mid1 VDD VSS errant_pfd_vote nfins=8 pfins=16 $ drives the complement inverter, 8 fins hold it against a 10 fC hit and load the voters as the up gates do
Xdn_drive0 dn_vote_b0 dn_vote_b2 dn_vote_b1 dn_mid0 VDD VSS errant_pfd_vote nfins=8 pfins=16 $ drives the complement inverter, 8 fins hold it against a 10 fC hit and load the voters as the up gates do
NDNB2_n DNB2 dn_mid2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches and the inverter behind, 8 fins hold it against a 10 fC hit
NDNB2_p DNB2 dn_mid2 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches and the inverter behind, 8 fins hold it against a 10 fC hit
NDN2_n DN2 DNB2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NDN2_p DN2 DNB2 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NDNB1_n DNB1 dn_mid1 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches and the inverter behind, 8 fins hold it against a 10 fC hit
NDNB1_p DNB1 dn_mid1 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches and the inverter behind, 8 fins hold it against a 10 fC hit
NDN1_n DN1 DNB1 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NDN1_p DN1 DNB1 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NDNB0_n DNB0 dn_mid0 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches and the inverter behind, 8 fins hold it against a 10 fC hit
NDNB0_p DNB0 dn_mid0 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches and the inverter behind, 8 fins hold it against a 10 fC hit
NDN0_n DN0 DNB0 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit
NDN0_p DN0 DNB0 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ a third of the switches, 8 fins hold it against a 10 fC hit

* reset paths, one a copy
Xreset_up1 up_q1 up_q2 up_q3 reset_up_b1 VDD VSS errant_pfd_vote nfins=1 pfins=1
Xreset_dn1 dn_q1 dn_q2 dn_q3 reset_dn_b1 VDD VSS errant_pfd_vote nfins=1 pfins=1
Nreset_request1_nup reset_request1 reset_up_b1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request1_ndn reset_request1 reset_dn_b1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request1_pup reset_request1_pstack reset_up_b1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Nreset_request1_pdn reset_request1 reset_dn_b1 reset_request1_pstack VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Xreset_delay1 reset_request1 reset_delayed_b1 VDD VSS errant_pfd_delay
Nreset1_pdelay reset1 reset_delayed_b1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the reset of two flip-flops
Nreset1_prstb reset1 RSTB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static hold only
Nreset1_ndelay reset1 reset_delayed_b1 reset1_nstack VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset
Nreset1_nrstb reset1_nstack RSTB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset

Xreset_up2 up_q1 up_q2 up_q3 reset_up_b2 VDD VSS errant_pfd_vote nfins=1 pfins=1
Xreset_dn2 dn_q1 dn_q2 dn_q3 reset_dn_b2 VDD VSS errant_pfd_vote nfins=1 pfins=1
Nreset_request2_nup reset_request2 reset_up_b2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request2_ndn reset_request2 reset_dn_b2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request2_pup reset_request2_pstack reset_up_b2 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Nreset_request2_pdn reset_request2 reset_dn_b2 reset_request2_pstack VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Xreset_delay2 reset_request2 reset_delayed_b2 VDD VSS errant_pfd_delay
Nreset2_pdelay reset2 reset_delayed_b2 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the reset of two flip-flops
Nreset2_prstb reset2 RSTB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static hold only
Nreset2_ndelay reset2 reset_delayed_b2 reset2_nstack VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset
Nreset2_nrstb reset2_nstack RSTB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset

Xreset_up3 up_q1 up_q2 up_q3 reset_up_b3 VDD VSS errant_pfd_vote nfins=1 pfins=1
Xreset_dn3 dn_q1 dn_q2 dn_q3 reset_dn_b3 VDD VSS errant_pfd_vote nfins=1 pfins=1
Nreset_request3_nup reset_request3 reset_up_b3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request3_ndn reset_request3 reset_dn_b3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ ends the request quickly
Nreset_request3_pup reset_request3_pstack reset_up_b3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Nreset_request3_pdn reset_request3 reset_dn_b3 reset_request3_pstack VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, sharp edge into the delay
Xreset_delay3 reset_request3 reset_delayed_b3 VDD VSS errant_pfd_delay
Nreset3_pdelay reset3 reset_delayed_b3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the reset of two flip-flops
Nreset3_prstb reset3 RSTB VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static hold only
Nreset3_ndelay reset3 reset_delayed_b3 reset3_nstack VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset
Nreset3_nrstb reset3_nstack RSTB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, releases the reset

* wire load
Cw_up_q1 up_q1 0 {cwire}
Cw_dn_q1 dn_q1 0 {cwire}
Cw_reset1 reset1 0 {cwire}
Cw_up_q2 up_q2 0 {cwire}
Cw_dn_q2 dn_q2 0 {cwire}
Cw_reset2 reset2 0 {cwire}
Cw_up_q3 up_q3 0 {cwire}
Cw_dn_q3 dn_q3 0 {cwire}
Cw_reset3 reset3 0 {cwire}
Cw_up_vote_b2 up_vote_b2 0 {cwire}
Cw_up_vote_b1 up_vote_b1 0 {cwire}
Cw_up_vote_b0 up_vote_b0 0 {cwire}
Cw_dn_vote_b2 dn_vote_b2 0 {cwire}
Cw_dn_vote_b1 dn_vote_b1 0 {cwire}
Cw_dn_vote_b0 dn_vote_b0 0 {cwire}
Cw_dn_mid2 dn_mid2 0 {cwire}
Cw_dn_mid1 dn_mid1 0 {cwire}
Cw_dn_mid0 dn_mid0 0 {cwire}
Cw_reset_up_b1 reset_up_b1 0 {cwire}
Cw_reset_dn_b1 reset_dn_b1 0 {cwire}
Cw_reset_request1 reset_request1 0 {cwire}
Cw_reset_request1_pstack reset_request1_pstack 0 {cwire}
Cw_reset_delayed_b1 reset_delayed_b1 0 {cwire}
Cw_reset1_nstack reset1_nstack 0 {cwire}
Cw_reset_up_b2 reset_up_b2 0 {cwire}
Cw_reset_dn_b2 reset_dn_b2 0 {cwire}
Cw_reset_request2 reset_request2 0 {cwire}
Cw_reset_request2_pstack reset_request2_pstack 0 {cwire}
Cw_reset_delayed_b2 reset_delayed_b2 0 {cwire}
Cw_reset2_nstack reset2_nstack 0 {cwire}
Cw_reset_up_b3 reset_up_b3 0 {cwire}
Cw_reset_dn_b3 reset_dn_b3 0 {cwire}
Cw_reset_request3 reset_request3 0 {cwire}
Cw_reset_request3_pstack reset_request3_pstack 0 {cwire}
Cw_reset_delayed_b3 reset_delayed_b3 0 {cwire}
Cw_reset3_nstack reset3_nstack 0 {cwire}
.ends errant_pfd
