* programmable divider, n = 8 to 31

* the tspc nodes have only leakage paths at dc and the osdi devices get no gmin, so the operating
* point fails at tt and ff. start a deck that holds the divider with uic.

.subckt errant_divider CKIN N4 N3 N2 N1 N0 FB VDD VSS

Xcell0 CKIN MOD1 N0 CLK1 FB VDD VSS errant_div23
Xcell1 CLK1 MOD2 N1 CLK2 MOD1 VDD VSS errant_div23
Xcell2 CLK2 MODEXT N2 CLK3 MOD2 VDD VSS errant_div23
Xcell3 CLK3 VDD N3 CLK4 MOD3 VDD VSS errant_div23

* below 16 the last cell leaves the modulus chain
Xext MOD3 N4 MODEXT VDD VSS errant_divext

Cw_clk1 CLK1 0 {cwire}
Cw_clk2 CLK2 0 {cwire}
Cw_clk3 CLK3 0 {cwire}
Cw_clk4 CLK4 0 {cwire}
Cw_mod1 MOD1 0 {cwire}
Cw_mod2 MOD2 0 {cwire}
Cw_mod3 MOD3 0 {cwire}
Cw_modext MODEXT 0 {cwire}
.ends errant_divider
