// ring bench, signoff sim at corner ff, commit 3b84292
// generated from ff_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.735;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.3175;
ring_vctrl[2] = 0.485;
ring_ghz[0] = 10.96936; ring_ghz[1] = 8.406964; ring_ghz[2] = 6.501993;
ring_ghz[8] = 9.545537; ring_ghz[9] = 7.257263; ring_ghz[10] = 5.591903;
ring_ghz[16] = 8.383916; ring_ghz[17] = 6.35635; ring_ghz[18] = 4.886224;
ring_ghz[24] = 7.463199; ring_ghz[25] = 5.648186; ring_ghz[26] = 4.295928;
ring_ghz[32] = 6.666524; ring_ghz[33] = 5.045483; ring_ghz[34] = 3.870673;
ring_ghz[40] = 6.056895; ring_ghz[41] = 4.58209; ring_ghz[42] = 3.523236;
ring_ghz[48] = 5.541707; ring_ghz[49] = 4.193716; ring_ghz[50] = 3.215496;
ring_ghz[56] = 5.1175; ring_ghz[57] = 3.868337; ring_ghz[58] = 2.971927;
ring_ghz[64] = 4.723157; ring_ghz[65] = 3.568599; ring_ghz[66] = 2.739118;
ring_ghz[72] = 4.407951; ring_ghz[73] = 3.3337; ring_ghz[74] = 2.555728;
ring_ghz[80] = 4.125096; ring_ghz[81] = 3.118636; ring_ghz[82] = 2.395531;
ring_ghz[88] = 3.881615; ring_ghz[89] = 2.93472; ring_ghz[90] = 2.2538;
ring_ghz[96] = 3.656877; ring_ghz[97] = 2.764569; ring_ghz[98] = 2.121822;
ring_ghz[104] = 3.466597; ring_ghz[105] = 2.620696; ring_ghz[106] = 2.010592;
ring_ghz[112] = 3.306948; ring_ghz[113] = 2.494195; ring_ghz[114] = 1.914209;
ring_ghz[120] = 3.149964; ring_ghz[121] = 2.375731; ring_ghz[122] = 1.821696;
