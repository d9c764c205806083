// ring bench, signoff sim at corner ss, commit 3b84292
// generated from ss_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.665;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.2825;
ring_vctrl[2] = 0.415;
ring_ghz[0] = 6.015197; ring_ghz[1] = 5.285326; ring_ghz[2] = 4.695032;
ring_ghz[8] = 5.158423; ring_ghz[9] = 4.57779; ring_ghz[10] = 4.053966;
ring_ghz[16] = 4.477625; ring_ghz[17] = 3.962687; ring_ghz[18] = 3.501781;
ring_ghz[24] = 3.955136; ring_ghz[25] = 3.487675; ring_ghz[26] = 3.077804;
ring_ghz[32] = 3.522451; ring_ghz[33] = 3.096857; ring_ghz[34] = 2.740897;
ring_ghz[40] = 3.184198; ring_ghz[41] = 2.795561; ring_ghz[42] = 2.471107;
ring_ghz[48] = 2.897106; ring_ghz[49] = 2.548667; ring_ghz[50] = 2.25315;
ring_ghz[56] = 2.660525; ring_ghz[57] = 2.337322; ring_ghz[58] = 2.064768;
ring_ghz[64] = 2.446854; ring_ghz[65] = 2.147024; ring_ghz[66] = 1.89604;
ring_ghz[72] = 2.279254; ring_ghz[73] = 1.99722; ring_ghz[74] = 1.763637;
ring_ghz[80] = 2.125286; ring_ghz[81] = 1.865884; ring_ghz[82] = 1.644404;
ring_ghz[88] = 1.99306; ring_ghz[89] = 1.747833; ring_ghz[90] = 1.542877;
ring_ghz[96] = 1.871527; ring_ghz[97] = 1.640557; ring_ghz[98] = 1.450998;
ring_ghz[104] = 1.767862; ring_ghz[105] = 1.549909; ring_ghz[106] = 1.368723;
ring_ghz[112] = 1.673156; ring_ghz[113] = 1.467823; ring_ghz[114] = 1.295085;
ring_ghz[120] = 1.589595; ring_ghz[121] = 1.392571; ring_ghz[122] = 1.230501;
