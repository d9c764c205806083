* programmable divider, n = 8 to 31

* the tspc nodes have only leakage paths at dc and the osdi devices get no gmin, so the operating
* point fails at tt and ff. start a deck that holds the divider with uic.

.subckt errant_divider CKIN N4 N3 N2 N1 N0 FB VDD VSS

Xcell0 CKIN MOD1 N0 CLK1 fb_cell VDD VSS errant_div23
Xcell1 CLK1 MOD2 N1 CLK2 MOD1 VDD VSS errant_div23
Xcell2 CLK2 MODEXT N2 CLK3 MOD2 VDD VSS errant_div23
Xcell3 CLK3 VDD N3 CLK4 MOD3 VDD VSS errant_div23

* below 16 the last cell leaves the modulus chain
Xext MOD3 N4 MODEXT VDD VSS errant_divext

* fb buffer
* the cell's 2-fin output alone gave fb a 20 ps rise into the detector's three clock inputs, which moved
* the loop's static offset by about 10 ps at ss, so two lvt stages give it an edge like ref's
Nfb_b_n fb_b fb_cell VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ light load on the cell output
Nfb_b_p fb_b fb_cell VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ light load on the cell output
Nfb_n FB fb_b VSS VSS nmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ twelve fins of detector clock gates and the wire
Nfb_p FB fb_b VDD VDD pmos_lvt l=20n nfin=6 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ twelve fins of detector clock gates and the wire

Cw_fb_cell fb_cell 0 {cwire}
Cw_fb_b fb_b 0 {cwire}
Cw_clk1 CLK1 0 {cwire}
Cw_clk2 CLK2 0 {cwire}
Cw_clk3 CLK3 0 {cwire}
Cw_clk4 CLK4 0 {cwire}
Cw_mod1 MOD1 0 {cwire}
Cw_mod2 MOD2 0 {cwire}
Cw_mod3 MOD3 0 {cwire}
Cw_modext MODEXT 0 {cwire}
.ends errant_divider
