// ring bench, signoff sim at corner tt, commit 3b84292
// generated from tt_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.7;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.3;
ring_vctrl[2] = 0.45;
ring_ghz[0] = 7.906326; ring_ghz[1] = 6.522434; ring_ghz[2] = 5.439039;
ring_ghz[8] = 6.790378; ring_ghz[9] = 5.57221; ring_ghz[10] = 4.586912;
ring_ghz[16] = 5.918266; ring_ghz[17] = 4.844703; ring_ghz[18] = 4.017339;
ring_ghz[24] = 5.236592; ring_ghz[25] = 4.279759; ring_ghz[26] = 3.546426;
ring_ghz[32] = 4.671321; ring_ghz[33] = 3.809988; ring_ghz[34] = 3.163046;
ring_ghz[40] = 4.231069; ring_ghz[41] = 3.455604; ring_ghz[42] = 2.858458;
ring_ghz[48] = 3.8588; ring_ghz[49] = 3.145841; ring_ghz[50] = 2.609379;
ring_ghz[56] = 3.554141; ring_ghz[57] = 2.894842; ring_ghz[58] = 2.39887;
ring_ghz[64] = 3.276093; ring_ghz[65] = 2.66634; ring_ghz[66] = 2.207895;
ring_ghz[72] = 3.052314; ring_ghz[73] = 2.483516; ring_ghz[74] = 2.063145;
ring_ghz[80] = 2.852509; ring_ghz[81] = 2.323928; ring_ghz[82] = 1.924491;
ring_ghz[88] = 2.6808; ring_ghz[89] = 2.182906; ring_ghz[90] = 1.807044;
ring_ghz[96] = 2.521486; ring_ghz[97] = 2.052208; ring_ghz[98] = 1.698655;
ring_ghz[104] = 2.385901; ring_ghz[105] = 1.941389; ring_ghz[106] = 1.606862;
ring_ghz[112] = 2.267404; ring_ghz[113] = 1.842615; ring_ghz[114] = 1.525025;
ring_ghz[120] = 2.156669; ring_ghz[121] = 1.752704; ring_ghz[122] = 1.453195;
