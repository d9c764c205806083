// ring bench, signoff sim at corner ss, commit c60b000
// generated from ss_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.665;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.2825;
ring_vctrl[2] = 0.415;
ring_ghz[0] = 5.420501; ring_ghz[1] = 4.950971; ring_ghz[2] = 4.586279;
ring_ghz[8] = 4.675972; ring_ghz[9] = 4.287429; ring_ghz[10] = 3.965359;
ring_ghz[16] = 4.085717; ring_ghz[17] = 3.742389; ring_ghz[18] = 3.458783;
ring_ghz[24] = 3.634626; ring_ghz[25] = 3.326879; ring_ghz[26] = 3.072933;
ring_ghz[32] = 3.254329; ring_ghz[33] = 2.977422; ring_ghz[34] = 2.749043;
ring_ghz[40] = 2.955046; ring_ghz[41] = 2.702922; ring_ghz[42] = 2.495078;
ring_ghz[48] = 2.699206; ring_ghz[49] = 2.468648; ring_ghz[50] = 2.278558;
ring_ghz[56] = 2.487472; ring_ghz[57] = 2.274749; ring_ghz[58] = 2.099473;
ring_ghz[64] = 2.294155; ring_ghz[65] = 2.098002; ring_ghz[66] = 1.936352;
ring_ghz[72] = 2.138002; ring_ghz[73] = 1.955325; ring_ghz[74] = 1.804569;
ring_ghz[80] = 1.998661; ring_ghz[81] = 1.827896; ring_ghz[82] = 1.686887;
ring_ghz[88] = 1.878552; ring_ghz[89] = 1.718148; ring_ghz[90] = 1.58562;
ring_ghz[96] = 1.767409; ring_ghz[97] = 1.616567; ring_ghz[98] = 1.491947;
ring_ghz[104] = 1.672459; ring_ghz[105] = 1.52981; ring_ghz[106] = 1.411913;
ring_ghz[112] = 1.585366; ring_ghz[113] = 1.450206; ring_ghz[114] = 1.33848;
ring_ghz[120] = 1.508371; ring_ghz[121] = 1.379845; ring_ghz[122] = 1.273595;
