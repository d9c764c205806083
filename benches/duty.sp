errant output duty cycle, the ring held at a band and VCTRL with both buffers, the divider's first cell and the bias

.include corner.inc
.include drivers.inc

* presets, then the values that this run sets
.param mismatch=0
.param tstep=4p tstart=0 tstop=1n op_retry=0
.include preset.inc
.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam op_retry={op_retry}

* the ring with its own bias, buffers and loads, as in errant_top
.subckt duty_ring VDD EN FORCE MODIN PROGRAM CLKOUT OUTP OUTN band=4 vctrl=0.35 kick=300u
Vcontrol VCTRL 0 {vctrl}
Xband BAND3 BAND2 BAND1 BAND0 VDD bench_code4 value={band}
Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD 0 errant_bias
Xvco VCTRL BAND3 BAND2 BAND1 BAND0 EN VBP OUTP OUTN VDD 0 errant_vco
Xclkout OUTP OUTN CLKOUT VDD 0 errant_buffer
Xclkdiv OUTP OUTN CKDIV VDD 0 errant_buffer
Xdiv CKDIV MODIN PROGRAM CKHALF MODOUT VDD 0 errant_div23

* serializer input
Cserializer CLKOUT 0 8f

* from its DC point the ring sits at its symmetric point until this pulse between its outputs starts it.
* a run that carries on from an earlier run's end state sets kick to 0
Ikick OUTN OUTP pulse(0 {kick} 10p 10p 10p 40p)

Cw_vctrl VCTRL 0 {cwire}
Cw_iref IREF 0 {cwire}
Cw_vbp VBP 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vcallo VCALLO 0 {cwire}
Cw_vcalhi VCALHI 0 {cwire}
Cw_outp OUTP 0 {cwire}
Cw_outn OUTN 0 {cwire}
Cw_ckdiv CKDIV 0 {cwire}
Cw_ckhalf CKHALF 0 {cwire}
Cw_modout MODOUT 0 {cwire}
.ends duty_ring

Vsupply VDD 0 {vdd}

* logic inputs. the first 2/3 cell divides by 3 with its modulus input held high
Xdivide MODIN PROGRAM VDD bench_code2 value=3
Xen EN VDD bench_level level=1
Xforce FORCE VDD bench_level level=0
Cw_modin MODIN 0 {cwire}
Cw_program PROGRAM 0 {cwire}

* the ring at this run's band and VCTRL with the vectors to save, written by the bench, and the node voltages
* to start from
.include ring.inc
.include initial.inc

* as in the ring deck: the 2/3 cell's dynamic nodes need rshunt and source stepping, and trap collapses
* the step on the fast bands
.option method=gear trtol=1 rshunt=1e8 gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a seed whose source stepping fails passes with ngspice's own sequence, dynamic and then true gmin
* stepping ahead of source stepping
if $&op_retry > 0
  option gminsteps=1
end
tran $&tstep $&tstop $&tstart $&tstep
wrdata duty.txt all
wrnodev state.ic
quit
.endc
.end
