* current-steering charge pump, icp = icode x 2.5 uA, up sinks from vctrl and dn sources into it

.subckt errant_cp UP UPB DN DNB ICODE5 ICODE4 ICODE3 ICODE2 ICODE1 ICODE0 IREF EN VCTRL VDD VSS

* enable
Nenb_n enb EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nenb_p enb EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Niref_off IREF enb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds every sink off while disabled
Npbias_off pbias EN VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds every source off while disabled
Nadjust_off adjust enb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ stops the matching loop while disabled

* reference diode, 10 uA
Nref_a IREF IREF refmid VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units at the sink density
Nref_b refmid IREF VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units at the sink density

* pmos bias, a fixed 5 uA plus the matching amplifier's share
Nfixed_a pbias IREF fixedmid VSS nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units, the rest comes from the amplifier
Nfixed_b fixedmid IREF VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units, the rest comes from the amplifier
Ntrans pbias adjust VSS VSS nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ mirrors the amplifier's left branch, about 5 uA
Npdiode_a pbias pbias pdiodemid VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units at the source density
Npdiode_b pdiodemid pbias VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units at the source density

* replica branch, 4 units with both switches on
Nrep_pa repsrc pbias repsrcmid VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units, 10 uA
Nrep_pb repsrcmid pbias VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units, 10 uA
Nrep_psw replica VSS repsrc VDD pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ same density as a bit switch
Nrep_nsw replica VDD repsnk VSS nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ same density as a bit switch
Nrep_na repsnk IREF repsnkmid VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units, 10 uA
Nrep_nb repsnkmid IREF VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units, 10 uA

* matching amplifier, drives pbias until the replica sits at vctrl
Ntbias_a tbias IREF tbiasmid VSS nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units for the amplifier tail
Ntbias_b tbiasmid IREF VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units for the amplifier tail
Ntbias_p tbias tbias VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ tail mirror diode
Nmatch_tail mtail tbias VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 5 uA tail
Nmatch_l adjust replica mtail VDD pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ weak inversion, works from 0.15 V to vdd - 0.25 V
Nmatch_r mright VCTRL mtail VDD pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slvt for the window, only its gate is on vctrl
Nmatch_ld adjust adjust VSS VSS nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ diode load, low gain keeps the loop stable
Nmatch_rd mright mright VSS VSS nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ diode load, low gain keeps the loop stable

* dummy follower, its tail scales with the code so it can sink icp while up is high
Nfollow_l fmirror VCTRL ftail VDD pmos_slvt l=20n nfin=128 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ vsg near 0.2 V at code 63, only its gate is on vctrl
Nfollow_r dummy dummy ftail VDD pmos_slvt l=20n nfin=128 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the input device
Nfollow_ld fmirror fmirror VSS VSS nmos_slvt l=20n nfin=48 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ low vgs keeps the pair saturated at vctrl = 0.15 V
Nfollow_ro dummy fmirror VSS VSS nmos_slvt l=20n nfin=48 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ sinks the source current while up is high

* steering switches
Nup5 VCTRL UP nsink5 VSS nmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 32 units, 2 fins a unit for low drop at 0.15 V
Nupb5 dummy UPB nsink5 VSS nmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the up switch
Ndn5 VCTRL DNB psource5 VDD pmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 32 units, 2 fins a unit
Ndnb5 dummy DN psource5 VDD pmos_rvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the down switch
Nup4 VCTRL UP nsink4 VSS nmos_rvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 16 units, 2 fins a unit for low drop at 0.15 V
Nupb4 dummy UPB nsink4 VSS nmos_rvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the up switch
Ndn4 VCTRL DNB psource4 VDD pmos_rvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 16 units, 2 fins a unit
Ndnb4 dummy DN psource4 VDD pmos_rvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the down switch
Nup3 VCTRL UP nsink3 VSS nmos_rvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 8 units, 2 fins a unit for low drop at 0.15 V
Nupb3 dummy UPB nsink3 VSS nmos_rvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the up switch
Ndn3 VCTRL DNB psource3 VDD pmos_rvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 8 units, 2 fins a unit
Ndnb3 dummy DN psource3 VDD pmos_rvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the down switch
Nup2 VCTRL UP nsink2 VSS nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units, 2 fins a unit for low drop at 0.15 V
Nupb2 dummy UPB nsink2 VSS nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the up switch
Ndn2 VCTRL DNB psource2 VDD pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units, 2 fins a unit
Ndnb2 dummy DN psource2 VDD pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the down switch
Nup1 VCTRL UP nsink1 VSS nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units, 2 fins a unit for low drop at 0.15 V
Nupb1 dummy UPB nsink1 VSS nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the up switch
Ndn1 VCTRL DNB psource1 VDD pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units, 2 fins a unit
Ndnb1 dummy DN psource1 VDD pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the down switch
Nup0 VCTRL UP nsink0 VSS nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1 unit, 2 fins a unit for low drop at 0.15 V
Nupb0 dummy UPB nsink0 VSS nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the up switch
Ndn0 VCTRL DNB psource0 VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1 unit, 2 fins a unit
Ndnb0 dummy DN psource0 VDD pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ matches the down switch

* binary sources and follower tail
* only the rail-side device of each stack is gated, because a node held by two off devices stops the operating point converging at -40 C
Nsink5a nsink5 IREF nstack5 VSS nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 32 units at 1.25 uA a fin, stacked for output resistance
Nsink5b nstack5 ngate5 VSS VSS nmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 32 units at 1.25 uA a fin, gated by the code
Nsource5a psource5 pbias pstack5 VDD pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 32 units at 1.25 uA a fin, stacked for output resistance
Nsource5b pstack5 pgate5 VDD VDD pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 32 units at 1.25 uA a fin, gated by the code
Nftail5 ftail pgate5 VDD VDD pmos_lvt l=20n nfin=64 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ follower tail, about 2 icp
Nsink4a nsink4 IREF nstack4 VSS nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 16 units at 1.25 uA a fin, stacked for output resistance
Nsink4b nstack4 ngate4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 16 units at 1.25 uA a fin, gated by the code
Nsource4a psource4 pbias pstack4 VDD pmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 16 units at 1.25 uA a fin, stacked for output resistance
Nsource4b pstack4 pgate4 VDD VDD pmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 16 units at 1.25 uA a fin, gated by the code
Nftail4 ftail pgate4 VDD VDD pmos_lvt l=20n nfin=32 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ follower tail, about 2 icp
Nsink3a nsink3 IREF nstack3 VSS nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 8 units at 1.25 uA a fin, stacked for output resistance
Nsink3b nstack3 ngate3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 8 units at 1.25 uA a fin, gated by the code
Nsource3a psource3 pbias pstack3 VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 8 units at 1.25 uA a fin, stacked for output resistance
Nsource3b pstack3 pgate3 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 8 units at 1.25 uA a fin, gated by the code
Nftail3 ftail pgate3 VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ follower tail, about 2 icp
Nsink2a nsink2 IREF nstack2 VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units at 1.25 uA a fin, stacked for output resistance
Nsink2b nstack2 ngate2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units at 1.25 uA a fin, gated by the code
Nsource2a psource2 pbias pstack2 VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units at 1.25 uA a fin, stacked for output resistance
Nsource2b pstack2 pgate2 VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 4 units at 1.25 uA a fin, gated by the code
Nftail2 ftail pgate2 VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ follower tail, about 2 icp
Nsink1a nsink1 IREF nstack1 VSS nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units at 1.25 uA a fin, stacked for output resistance
Nsink1b nstack1 ngate1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units at 1.25 uA a fin, gated by the code
Nsource1a psource1 pbias pstack1 VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units at 1.25 uA a fin, stacked for output resistance
Nsource1b pstack1 pgate1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 2 units at 1.25 uA a fin, gated by the code
Nftail1 ftail pgate1 VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ follower tail, about 2 icp
Nsink0a nsink0 IREF nstack0 VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1 unit at 1.25 uA a fin, stacked for output resistance
Nsink0b nstack0 ngate0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1 unit at 1.25 uA a fin, gated by the code
Nsource0a psource0 pbias pstack0 VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1 unit at 1.25 uA a fin, stacked for output resistance
Nsource0b pstack0 pgate0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ 1 unit at 1.25 uA a fin, gated by the code
Nftail0 ftail pgate0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ follower tail, about 2 icp

* code gating of the source gates
Ncode5_n codeb5 ICODE5 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Ncode5_p codeb5 ICODE5 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nngate5_n ngate5 ICODE5 IREF VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate5_p ngate5 codeb5 IREF VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate5_off ngate5 codeb5 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Npgate5_n pgate5 ICODE5 pbias VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate5_p pgate5 codeb5 pbias VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate5_off pgate5 ICODE5 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Ncode4_n codeb4 ICODE4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Ncode4_p codeb4 ICODE4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nngate4_n ngate4 ICODE4 IREF VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate4_p ngate4 codeb4 IREF VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate4_off ngate4 codeb4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Npgate4_n pgate4 ICODE4 pbias VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate4_p pgate4 codeb4 pbias VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate4_off pgate4 ICODE4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Ncode3_n codeb3 ICODE3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Ncode3_p codeb3 ICODE3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nngate3_n ngate3 ICODE3 IREF VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate3_p ngate3 codeb3 IREF VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate3_off ngate3 codeb3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Npgate3_n pgate3 ICODE3 pbias VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate3_p pgate3 codeb3 pbias VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate3_off pgate3 ICODE3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Ncode2_n codeb2 ICODE2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Ncode2_p codeb2 ICODE2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nngate2_n ngate2 ICODE2 IREF VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate2_p ngate2 codeb2 IREF VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate2_off ngate2 codeb2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Npgate2_n pgate2 ICODE2 pbias VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate2_p pgate2 codeb2 pbias VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate2_off pgate2 ICODE2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Ncode1_n codeb1 ICODE1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Ncode1_p codeb1 ICODE1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nngate1_n ngate1 ICODE1 IREF VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate1_p ngate1 codeb1 IREF VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate1_off ngate1 codeb1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Npgate1_n pgate1 ICODE1 pbias VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate1_p pgate1 codeb1 pbias VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate1_off pgate1 ICODE1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Ncode0_n codeb0 ICODE0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Ncode0_p codeb0 ICODE0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static logic
Nngate0_n ngate0 ICODE0 IREF VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate0_p ngate0 codeb0 IREF VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Nngate0_off ngate0 codeb0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off
Npgate0_n pgate0 ICODE0 pbias VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate0_p pgate0 codeb0 pbias VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ static pass gate
Npgate0_off pgate0 ICODE0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ bit off

* wire load
Cw_enb enb 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_adjust adjust 0 {cwire}
Cw_refmid refmid 0 {cwire}
Cw_fixedmid fixedmid 0 {cwire}
Cw_pdiodemid pdiodemid 0 {cwire}
Cw_repsrc repsrc 0 {cwire}
Cw_repsrcmid repsrcmid 0 {cwire}
Cw_replica replica 0 {cwire}
Cw_repsnk repsnk 0 {cwire}
Cw_repsnkmid repsnkmid 0 {cwire}
Cw_tbias tbias 0 {cwire}
Cw_tbiasmid tbiasmid 0 {cwire}
Cw_mtail mtail 0 {cwire}
Cw_mright mright 0 {cwire}
Cw_fmirror fmirror 0 {cwire}
Cw_ftail ftail 0 {cwire}
Cw_dummy dummy 0 {cwire}
Cw_codeb5 codeb5 0 {cwire}
Cw_ngate5 ngate5 0 {cwire}
Cw_pgate5 pgate5 0 {cwire}
Cw_nsink5 nsink5 0 {cwire}
Cw_nstack5 nstack5 0 {cwire}
Cw_psource5 psource5 0 {cwire}
Cw_pstack5 pstack5 0 {cwire}
Cw_codeb4 codeb4 0 {cwire}
Cw_ngate4 ngate4 0 {cwire}
Cw_pgate4 pgate4 0 {cwire}
Cw_nsink4 nsink4 0 {cwire}
Cw_nstack4 nstack4 0 {cwire}
Cw_psource4 psource4 0 {cwire}
Cw_pstack4 pstack4 0 {cwire}
Cw_codeb3 codeb3 0 {cwire}
Cw_ngate3 ngate3 0 {cwire}
Cw_pgate3 pgate3 0 {cwire}
Cw_nsink3 nsink3 0 {cwire}
Cw_nstack3 nstack3 0 {cwire}
Cw_psource3 psource3 0 {cwire}
Cw_pstack3 pstack3 0 {cwire}
Cw_codeb2 codeb2 0 {cwire}
Cw_ngate2 ngate2 0 {cwire}
Cw_pgate2 pgate2 0 {cwire}
Cw_nsink2 nsink2 0 {cwire}
Cw_nstack2 nstack2 0 {cwire}
Cw_psource2 psource2 0 {cwire}
Cw_pstack2 pstack2 0 {cwire}
Cw_codeb1 codeb1 0 {cwire}
Cw_ngate1 ngate1 0 {cwire}
Cw_pgate1 pgate1 0 {cwire}
Cw_nsink1 nsink1 0 {cwire}
Cw_nstack1 nstack1 0 {cwire}
Cw_psource1 psource1 0 {cwire}
Cw_pstack1 pstack1 0 {cwire}
Cw_codeb0 codeb0 0 {cwire}
Cw_ngate0 ngate0 0 {cwire}
Cw_pgate0 pgate0 0 {cwire}
Cw_nsink0 nsink0 0 {cwire}
Cw_nstack0 nstack0 0 {cwire}
Cw_psource0 psource0 0 {cwire}
Cw_pstack0 pstack0 0 {cwire}
.ends errant_cp
