* range extension gate, modout = modin or not extend

.subckt errant_divext MODIN EXTEND MODOUT VDD VSS

Nin_n modin_bar MODIN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slow path, fin/8 at most
Nin_p modin_bar MODIN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ slow path, fin/8 at most

Nnand_a MODOUT modin_bar nand_mid VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, doubled
Nnand_b nand_mid EXTEND VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ series pair, doubled
Nnand_pa MODOUT modin_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ drives one cell input
Nnand_pb MODOUT EXTEND VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mismatch*agauss(0,sigma_vt,1)} $ holds modout high below 16

Cw_modin_bar modin_bar 0 {cwire}
Cw_nand_mid nand_mid 0 {cwire}
.ends errant_divext
