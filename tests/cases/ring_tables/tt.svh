// ring bench, signoff sim at corner tt, commit bd878f7
// generated from tt_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.7;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.3;
ring_vctrl[2] = 0.45;
ring_ghz[0] = 7.888706; ring_ghz[1] = 6.44693; ring_ghz[2] = 5.377125;
ring_ghz[8] = 6.779583; ring_ghz[9] = 5.540719; ring_ghz[10] = 4.583107;
ring_ghz[16] = 5.908734; ring_ghz[17] = 4.816631; ring_ghz[18] = 3.994647;
ring_ghz[24] = 5.228064; ring_ghz[25] = 4.257747; ring_ghz[26] = 3.529466;
ring_ghz[32] = 4.663827; ring_ghz[33] = 3.796262; ring_ghz[34] = 3.145584;
ring_ghz[40] = 4.225023; ring_ghz[41] = 3.437856; ring_ghz[42] = 2.847713;
ring_ghz[48] = 3.852258; ring_ghz[49] = 3.133853; ring_ghz[50] = 2.595731;
ring_ghz[56] = 3.548209; ring_ghz[57] = 2.885845; ring_ghz[58] = 2.389829;
ring_ghz[64] = 3.270479; ring_ghz[65] = 2.659695; ring_ghz[66] = 2.202226;
ring_ghz[72] = 3.047216; ring_ghz[73] = 2.476725; ring_ghz[74] = 2.051825;
ring_ghz[80] = 2.847641; ring_ghz[81] = 2.315571; ring_ghz[82] = 1.917251;
ring_ghz[88] = 2.676101; ring_ghz[89] = 2.176065; ring_ghz[90] = 1.80174;
ring_ghz[96] = 2.517112; ring_ghz[97] = 2.046907; ring_ghz[98] = 1.694749;
ring_ghz[104] = 2.381773; ring_ghz[105] = 1.936911; ring_ghz[106] = 1.603607;
ring_ghz[112] = 2.257479; ring_ghz[113] = 1.835859; ring_ghz[114] = 1.519944;
ring_ghz[120] = 2.147651; ring_ghz[121] = 1.746762; ring_ghz[122] = 1.446067;
