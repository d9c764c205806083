// ring bench, signoff sim at corner tt, commit c60b000
// generated from tt_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.7;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.3;
ring_vctrl[2] = 0.45;
ring_ghz[0] = 6.876699; ring_ghz[1] = 5.95259; ring_ghz[2] = 5.288123;
ring_ghz[8] = 5.941986; ring_ghz[9] = 5.161876; ring_ghz[10] = 4.561952;
ring_ghz[16] = 5.21309; ring_ghz[17] = 4.522268; ring_ghz[18] = 4.005897;
ring_ghz[24] = 4.64002; ring_ghz[25] = 4.023837; ring_ghz[26] = 3.563284;
ring_ghz[32] = 4.16174; ring_ghz[33] = 3.607113; ring_ghz[34] = 3.193205;
ring_ghz[40] = 3.789023; ring_ghz[41] = 3.282757; ring_ghz[42] = 2.90544;
ring_ghz[48] = 3.470958; ring_ghz[49] = 3.006307; ring_ghz[50] = 2.660169;
ring_ghz[56] = 3.207151; ring_ghz[57] = 2.777454; ring_ghz[58] = 2.457208;
ring_ghz[64] = 2.964117; ring_ghz[65] = 2.56659; ring_ghz[66] = 2.27056;
ring_ghz[72] = 2.768375; ring_ghz[73] = 2.397087; ring_ghz[74] = 2.120401;
ring_ghz[80] = 2.592799; ring_ghz[81] = 2.244971; ring_ghz[82] = 1.985644;
ring_ghz[88] = 2.441459; ring_ghz[89] = 2.113821; ring_ghz[90] = 1.869515;
ring_ghz[96] = 2.300188; ring_ghz[97] = 1.991576; ring_ghz[98] = 1.761342;
ring_ghz[104] = 2.179977; ring_ghz[105] = 1.887412; ring_ghz[106] = 1.669187;
ring_ghz[112] = 2.068966; ring_ghz[113] = 1.791296; ring_ghz[114] = 1.584194;
ring_ghz[120] = 1.97096; ring_ghz[121] = 1.706496; ring_ghz[122] = 1.509151;
