.subckt errant_vco VCTRL BAND3 BAND2 BAND1 BAND0 EN VBP OUTP OUTN VDD VSS
Xbias VCTRL EN VBN VBP VDD VSS errant_replica_bias

* four stages, crossed at the first input
Xstage1 OUTN OUTP P1 N1 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD VSS errant_delay_cell
Xstage2 P1 N1 P2 N2 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD VSS errant_delay_cell
Xstage3 P2 N2 P3 N3 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD VSS errant_delay_cell
Xstage4 P3 N3 OUTP OUTN VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD VSS errant_delay_cell

* wire load
Cw_p1 P1 0 {cwire}
Cw_n1 N1 0 {cwire}
Cw_p2 P2 0 {cwire}
Cw_n2 N2 0 {cwire}
Cw_p3 P3 0 {cwire}
Cw_n3 N3 0 {cwire}
Cw_vbn VBN 0 {cwire}
.ends errant_vco
