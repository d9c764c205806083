// ring bench, signoff sim at corner ff, commit c60b000
// generated from ff_ring_table.json by tests/cases/ring_tables/convert.py
ring_vdd = 0.735;
ring_points = 3;
ring_vctrl[0] = 0.15;
ring_vctrl[1] = 0.3175;
ring_vctrl[2] = 0.485;
ring_ghz[0] = 9.213406; ring_ghz[1] = 7.549979; ring_ghz[2] = 6.375095;
ring_ghz[8] = 8.029433; ring_ghz[9] = 6.591654; ring_ghz[10] = 5.553088;
ring_ghz[16] = 7.074878; ring_ghz[17] = 5.802362; ring_ghz[18] = 4.885365;
ring_ghz[24] = 6.374205; ring_ghz[25] = 5.215042; ring_ghz[26] = 4.361571;
ring_ghz[32] = 5.723836; ring_ghz[33] = 4.684675; ring_ghz[34] = 3.939443;
ring_ghz[40] = 5.22427; ring_ghz[41] = 4.275167; ring_ghz[42] = 3.594601;
ring_ghz[48] = 4.797541; ring_ghz[49] = 3.924339; ring_ghz[50] = 3.299568;
ring_ghz[56] = 4.443072; ring_ghz[57] = 3.633668; ring_ghz[58] = 3.055348;
ring_ghz[64] = 4.111325; ring_ghz[65] = 3.362396; ring_ghz[66] = 2.827798;
ring_ghz[72] = 3.870708; ring_ghz[73] = 3.161755; ring_ghz[74] = 2.655316;
ring_ghz[80] = 3.631416; ring_ghz[81] = 2.966197; ring_ghz[82] = 2.490846;
ring_ghz[88] = 3.425345; ring_ghz[89] = 2.797774; ring_ghz[90] = 2.349265;
ring_ghz[96] = 3.230928; ring_ghz[97] = 2.639073; ring_ghz[98] = 2.215904;
ring_ghz[104] = 3.066473; ring_ghz[105] = 2.504709; ring_ghz[106] = 2.103063;
ring_ghz[112] = 2.913761; ring_ghz[113] = 2.379966; ring_ghz[114] = 1.998218;
ring_ghz[120] = 2.779119; ring_ghz[121] = 2.270014; ring_ghz[122] = 1.905844;
