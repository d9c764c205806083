errant replica bias loop after a VCTRL step, VBN loaded by four held stages and VBP from the bias

.include corner.inc
.include drivers.inc

.param band=0 vctrl=0.3 step=20m mismatch=0
.param start=0.3n rise=10p tstop=1.2n op_only=0
.include preset.inc
.csparam tstop={tstop}
.csparam op_only={op_only}

Vsupply VDD 0 {vdd}
Vcontrol VCTRL 0 pwl(0 {vctrl} {start} {vctrl} {start+rise} {vctrl+step})

Xband BAND3 BAND2 BAND1 BAND0 VDD bench_code4 value={band}
Xen EN VDD bench_level level=1
Xforce FORCE VDD bench_level level=0

* the bias generator, whole or held at its operating point, as the bench writes it
.include bias.inc
Xreplica VCTRL EN VBN VBP VDD 0 errant_replica_bias

* the four stages of the ring with their inputs held, so VBN sees its real load and nothing switches
Xheld1 VDD 0 P1 N1 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xheld2 VDD 0 P2 N2 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xheld3 VDD 0 P3 N3 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xheld4 VDD 0 P4 N4 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell

Cw_iref IREF 0 {cwire}
Cw_vbp VBP 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vcallo VCALLO 0 {cwire}
Cw_vcalhi VCALHI 0 {cwire}
Cw_vbn VBN 0 {cwire}
Cw_p1 P1 0 {cwire}
Cw_n1 N1 0 {cwire}
Cw_p2 P2 0 {cwire}
Cw_n2 N2 0 {cwire}
Cw_p3 P3 0 {cwire}
Cw_n3 N3 0 {cwire}
Cw_p4 P4 0 {cwire}
Cw_n4 N4 0 {cwire}

.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the transient's operating point alone, for the bias generator's diode copy. a dc op lands a few uV
* away from it, which moves the pushing figure by 0.02 MHz/mV
if $&op_only > 0
  tran 2p 2p 0 2p
  let held_copy = v(xbias.vbp_copy)[0]
  print held_copy
  quit
end
tran 2p $&tstop 0 2p
linearize v(vbn)
wrdata replica.txt v(vbn)
quit
.endc
.end
