errant ring with both buffers, the divider's first cell and the bias, one band at up to five VCTRL plateaus

.include corner.inc
.include drivers.inc

* presets, then the values that this run sets
.param band=0 mismatch=0 supply_step=0
.param v0=0.15 v1=0.3 v2=0.45 v3=0.45 v4=0.45
.param t1=2n t2=4n t3=6n t4=8n edge=20p
.param d0=0.5n d1=2.3n d2=4.3n d3=6.3n d4=8.3n
.param plateaus=3 periods=1 tstep=2p tstop=6n op_retry=0 op_only=0
.include preset.inc
.csparam plateaus={plateaus}
.csparam periods={periods}
.csparam last_cross={2*periods+1}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam op_retry={op_retry}
.csparam op_only={op_only}
.csparam d0={d0}
.csparam d1={d1}
.csparam d2={d2}
.csparam d3={d3}
.csparam d4={d4}

* the ring has a supply of its own for its power figure. VCTRL moves with a supply step, as the
* filter is returned to VDD
Vsupply VDD 0 {vdd+supply_step}
Vring VDDR 0 {vdd+supply_step}
Vcontrol VCTRL 0 pwl(0 {v0+supply_step} {t1} {v0+supply_step} {t1+edge} {v1+supply_step} {t2} {v1+supply_step}
+ {t2+edge} {v2+supply_step} {t3} {v2+supply_step} {t3+edge} {v3+supply_step} {t4} {v3+supply_step}
+ {t4+edge} {v4+supply_step})

* logic inputs
Xband BAND3 BAND2 BAND1 BAND0 VDD bench_code4 value={band}
* the first 2/3 cell divides by 3 with its modulus input held high
Xdivide MODIN PROGRAM VDD bench_code2 value=3
Xen EN VDD bench_level level=1
Xforce FORCE VDD bench_level level=0

* blocks as in errant_top
* the bias generator, whole or held at its operating point, as the bench writes it
.include bias.inc
Xvco VCTRL BAND3 BAND2 BAND1 BAND0 EN VBP OUTP OUTN VDDR 0 errant_vco
Xclkout OUTP OUTN CLKOUT VDD 0 errant_buffer
Xclkdiv OUTP OUTN CKDIV VDD 0 errant_buffer
Xdiv CKDIV MODIN PROGRAM CKHALF MODOUT VDD 0 errant_div23

* serializer input
Cserializer CLKOUT 0 8f

* the ring sits at its symmetric DC point until this pulse between its outputs starts it
Ikick OUTN OUTP pulse(0 300u 10p 10p 10p 40p)

Cw_vctrl VCTRL 0 {cwire}
Cw_iref IREF 0 {cwire}
Cw_vbp VBP 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vcallo VCALLO 0 {cwire}
Cw_vcalhi VCALHI 0 {cwire}
Cw_outp OUTP 0 {cwire}
Cw_outn OUTN 0 {cwire}
Cw_ckdiv CKDIV 0 {cwire}
Cw_modin MODIN 0 {cwire}
Cw_program PROGRAM 0 {cwire}
Cw_ckhalf CKHALF 0 {cwire}
Cw_modout MODOUT 0 {cwire}

* the 2/3 cell's dynamic nodes have no DC path, so rshunt gives every node 10 nS (1 nS still fails at
* 125 C) and the operating point goes straight to source stepping, because gmin stepping fails on them.
* gear with trtol=1, because under trap the step collapses at band 14 at tt. gear reads 0.25% below trap
* and the shunt 0.12% above 1 nS, both on band 2 at tt
.option method=gear trtol=1 rshunt=1e8 gminsteps=0

* frequency, swing and ring current on each plateau, from the first crossing after its delay
.control
set num_threads=1
* source stepping alone can fail at ss and -40 C, and it passes when a few gmin steps go first
if $&op_retry > 0
  option gminsteps=10
end
* the transient's operating point alone, for the bias generator's diode copy. a dc op lands a few uV
* away from it, which moves the pushing figure by 0.02 MHz/mV
if $&op_only > 0
  tran $&tstep $&tstep 0 $&tstep
  let held_copy = v(xbias.vbp_copy)[0]
  print held_copy
  quit
end
tran $&tstep $&tstop 0 $&tstep
let diff = v(outp) - v(outn)
meas tran start0 when diff=0 cross=1 td=$&d0
meas tran finish0 when diff=0 cross=$&last_cross td=$&d0
let freq0 = $&periods / (finish0 - start0) / 1e9
print freq0
meas tran swing0 pp diff from=$&start0 to=$&finish0
meas tran current0 avg i(vring) from=$&start0 to=$&finish0
if $&plateaus > 1
  meas tran start1 when diff=0 cross=1 td=$&d1
  meas tran finish1 when diff=0 cross=$&last_cross td=$&d1
  let freq1 = $&periods / (finish1 - start1) / 1e9
  print freq1
  meas tran swing1 pp diff from=$&start1 to=$&finish1
  meas tran current1 avg i(vring) from=$&start1 to=$&finish1
end
if $&plateaus > 2
  meas tran start2 when diff=0 cross=1 td=$&d2
  meas tran finish2 when diff=0 cross=$&last_cross td=$&d2
  let freq2 = $&periods / (finish2 - start2) / 1e9
  print freq2
  meas tran swing2 pp diff from=$&start2 to=$&finish2
  meas tran current2 avg i(vring) from=$&start2 to=$&finish2
end
if $&plateaus > 3
  meas tran start3 when diff=0 cross=1 td=$&d3
  meas tran finish3 when diff=0 cross=$&last_cross td=$&d3
  let freq3 = $&periods / (finish3 - start3) / 1e9
  print freq3
  meas tran swing3 pp diff from=$&start3 to=$&finish3
  meas tran current3 avg i(vring) from=$&start3 to=$&finish3
end
if $&plateaus > 4
  meas tran start4 when diff=0 cross=1 td=$&d4
  meas tran finish4 when diff=0 cross=$&last_cross td=$&d4
  let freq4 = $&periods / (finish4 - start4) / 1e9
  print freq4
  meas tran swing4 pp diff from=$&start4 to=$&finish4
  meas tran current4 avg i(vring) from=$&start4 to=$&finish4
end
quit
.endc
.end
