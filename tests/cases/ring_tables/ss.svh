// ring bench, signoff sim at corner ss, commit bd878f7
// generated from ss_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.665;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.2825;
ring_vctrl[2] = 0.415;
ring_ghz[0] = 6.010139; ring_ghz[1] = 5.283511; ring_ghz[2] = 4.69549;
ring_ghz[8] = 5.154145; ring_ghz[9] = 4.537699; ring_ghz[10] = 4.021119;
ring_ghz[16] = 4.47323; ring_ghz[17] = 3.930261; ring_ghz[18] = 3.478128;
ring_ghz[24] = 3.951284; ring_ghz[25] = 3.467839; ring_ghz[26] = 3.065378;
ring_ghz[32] = 3.518875; ring_ghz[33] = 3.086267; ring_ghz[34] = 2.727531;
ring_ghz[40] = 3.180992; ring_ghz[41] = 2.788724; ring_ghz[42] = 2.463758;
ring_ghz[48] = 2.894059; ring_ghz[49] = 2.536507; ring_ghz[50] = 2.240846;
ring_ghz[56] = 2.657714; ring_ghz[57] = 2.329379; ring_ghz[58] = 2.057706;
ring_ghz[64] = 2.444232; ring_ghz[65] = 2.142557; ring_ghz[66] = 1.892703;
ring_ghz[72] = 2.272031; ring_ghz[73] = 1.991691; ring_ghz[74] = 1.759414;
ring_ghz[80] = 2.119033; ring_ghz[81] = 1.857852; ring_ghz[82] = 1.640756;
ring_ghz[88] = 1.987613; ring_ghz[89] = 1.742792; ring_ghz[90] = 1.539489;
ring_ghz[96] = 1.866765; ring_ghz[97] = 1.637077; ring_ghz[98] = 1.446242;
ring_ghz[104] = 1.763609; ring_ghz[105] = 1.546755; ring_ghz[106] = 1.366578;
ring_ghz[112] = 1.669357; ring_ghz[113] = 1.46427; ring_ghz[114] = 1.29376;
ring_ghz[120] = 1.586136; ring_ghz[121] = 1.391448; ring_ghz[122] = 1.229474;
