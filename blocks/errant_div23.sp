* tspc divide-by-2/3 cell

* every device is rvt because the slow cells hold dynamic nodes for many input periods.
* with lvt, n = 31 at ss lost counts at a 0.6 ghz input, and rvt still counts at 0.3 ghz.

.subckt errant_div23 CKIN MODIN P CKOUT MODOUT VDD VSS

* program inverter
Npb_n p_bar P VSS VSS nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static input, one fin
Npb_p p_bar P VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static input, one fin

* toggle flip-flop, q next = not (q or p.modout)
Ntog_hold toggle_up toggle_bar VDD VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ toggle branch, settles in half an input period
Ntog_pb toggle_swallow p_bar VDD VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ swallow branch, two fins against the three-high stack
Ntog_mod toggle_up mod_bar toggle_swallow VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ swallow branch, two fins against the three-high stack
Ntog_ck toggle_sense CKIN toggle_up VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sits next to the node, so the stack shares no charge into it
Ntog_q toggle_sense toggle_bar toggle_down VSS nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ toggle branch, settles in half an input period
Ntog_p toggle_down p_bar VSS VSS nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ off whenever p = 1, one fin
Ntog_m toggle_down mod_bar VSS VSS nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ conducts in every divide-by-2 cycle
Ntog_pre toggle_eval CKIN VDD VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ precharges within the low phase at 11 ghz
Ntog_ev toggle_eval toggle_sense toggle_foot VSS nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 3 fins: fast evaluation keeps the held-high glitch under 10% of vdd
Ntog_evck toggle_foot CKIN VSS VSS nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 3 fins: fast evaluation keeps the held-high glitch under 10% of vdd
Ntog_up toggle_bar toggle_eval VDD VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pulls up the output and the feedback gate
Ntog_dn toggle_bar toggle_eval toggle_low VSS nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin keeps the held-high glitch small
Ntog_dnck toggle_low CKIN VSS VSS nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin keeps the held-high glitch small

* output clock
Nout_n CKOUT toggle_bar VSS VSS nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the next cell clock, about 1 ff
Nout_p CKOUT toggle_bar VDD VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives the next cell clock, about 1 ff

* modulus flip-flop, modout next = modin.q
Nmod_in mod_up MODIN VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin, a pull-up path of the nand
Nmod_q mod_up CKOUT VDD VDD pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin, a pull-up path of the nand
Nmod_ck mod_sense CKIN mod_up VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sits next to the node, so the stack shares no charge into it
Nmod_nin mod_sense MODIN mod_down VSS nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 fins: modin arrives late in the cycle
Nmod_nq mod_down CKOUT VSS VSS nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 fins to match the series partner
Nmod_pre mod_eval CKIN VDD VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ precharges within the low phase at 11 ghz
Nmod_ev mod_eval mod_sense mod_foot VSS nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 3 fins: fast evaluation keeps the held-high glitch under 10% of vdd
Nmod_evck mod_foot CKIN VSS VSS nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 3 fins: fast evaluation keeps the held-high glitch under 10% of vdd
Nmod_up mod_bar mod_eval VDD VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ pulls up the output and the swallow gate
Nmod_dn mod_bar mod_eval mod_low VSS nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin keeps the held-high glitch small
Nmod_dnck mod_low CKIN VSS VSS nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ one fin keeps the held-high glitch small

* modulus output
Nmo_n MODOUT mod_bar VSS VSS nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives fb (kit inverter and 0.5 ff) or the previous cell
Nmo_p MODOUT mod_bar VDD VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives fb (kit inverter and 0.5 ff) or the previous cell

Cw_p_bar p_bar 0 {cwire}
Cw_toggle_up toggle_up 0 {cwire}
Cw_toggle_swallow toggle_swallow 0 {cwire}
Cw_toggle_sense toggle_sense 0 {cwire}
Cw_toggle_down toggle_down 0 {cwire}
Cw_toggle_eval toggle_eval 0 {cwire}
Cw_toggle_foot toggle_foot 0 {cwire}
Cw_toggle_bar toggle_bar 0 {cwire}
Cw_toggle_low toggle_low 0 {cwire}
Cw_mod_up mod_up 0 {cwire}
Cw_mod_sense mod_sense 0 {cwire}
Cw_mod_down mod_down 0 {cwire}
Cw_mod_eval mod_eval 0 {cwire}
Cw_mod_foot mod_foot 0 {cwire}
Cw_mod_bar mod_bar 0 {cwire}
Cw_mod_low mod_low 0 {cwire}
.ends errant_div23
