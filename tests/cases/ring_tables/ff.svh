// ring bench, signoff sim at corner ff, commit bd878f7
// generated from ff_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.735;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.3175;
ring_vctrl[2] = 0.485;
ring_ghz[0] = 10.93691; ring_ghz[1] = 8.339303; ring_ghz[2] = 6.44626;
ring_ghz[8] = 9.495044; ring_ghz[9] = 7.214711; ring_ghz[10] = 5.554661;
ring_ghz[16] = 8.316299; ring_ghz[17] = 6.303962; ring_ghz[18] = 4.847498;
ring_ghz[24] = 7.451043; ring_ghz[25] = 5.627937; ring_ghz[26] = 4.29228;
ring_ghz[32] = 6.655508; ring_ghz[33] = 5.030219; ring_ghz[34] = 3.861242;
ring_ghz[40] = 6.046797; ring_ghz[41] = 4.56982; ring_ghz[42] = 3.507996;
ring_ghz[48] = 5.532357; ring_ghz[49] = 4.18013; ring_ghz[50] = 3.208007;
ring_ghz[56] = 5.10886; ring_ghz[57] = 3.858069; ring_ghz[58] = 2.960963;
ring_ghz[64] = 4.715084; ring_ghz[65] = 3.560734; ring_ghz[66] = 2.733219;
ring_ghz[72] = 4.40014; ring_ghz[73] = 3.323098; ring_ghz[74] = 2.551496;
ring_ghz[80] = 4.118397; ring_ghz[81] = 3.110439; ring_ghz[82] = 2.38883;
ring_ghz[88] = 3.874798; ring_ghz[89] = 2.928018; ring_ghz[90] = 2.248833;
ring_ghz[96] = 3.650545; ring_ghz[97] = 2.758803; ring_ghz[98] = 2.118509;
ring_ghz[104] = 3.460521; ring_ghz[105] = 2.615795; ring_ghz[106] = 2.007742;
ring_ghz[112] = 3.301083; ring_ghz[113] = 2.489699; ring_ghz[114] = 1.908164;
ring_ghz[120] = 3.14433; ring_ghz[121] = 2.371635; ring_ghz[122] = 1.817574;
