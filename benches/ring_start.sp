errant ring start at EN rising from alternating stage outputs, the ring with both buffers and the bias

.include corner.inc
.include drivers.inc

* presets, then the values that this run sets
.param band=0 vctrl=0 mismatch=1 kick=0
.param release=11p kick_at=0.3n tstep=5p tstop=2n op_retry=0
.include preset.inc
* a nominal operating point as .nodeset lines, written by the bench, or nothing
.include nodes.inc
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam op_retry={op_retry}

Vsupply VDD 0 {vdd}
Vcontrol VCTRL 0 {vctrl}

* logic inputs. EN is low for the operating point and starts to rise at the first picosecond
Xband BAND3 BAND2 BAND1 BAND0 VDD bench_code4 value={band}
Xen EN VDD bench_release at={release}
Xforce FORCE VDD bench_level level=0

* blocks as in errant_top
Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD 0 errant_bias
Xvco VCTRL BAND3 BAND2 BAND1 BAND0 EN VBP OUTP OUTN VDD 0 errant_vco
Xclkout OUTP OUTN CLKOUT VDD 0 errant_buffer
Xclkdiv OUTP OUTN CKDIV VDD 0 errant_buffer

* serializer input, and the clock gates of the divider's first 2/3 cell (0.73 fF at tt)
Cserializer CLKOUT 0 8f
Cdivider CKDIV 0 0.73f

* the band probes run without mismatch, where the alternating state has no differential part, so this
* pulse starts them. the start runs set kick to 0 and kick_at past the stop, so it adds no breakpoint
Ikick OUTN OUTP pulse(0 {kick} {kick_at} 10p 10p 40p)

Cw_vctrl VCTRL 0 {cwire}
Cw_iref IREF 0 {cwire}
Cw_vbp VBP 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vcallo VCALLO 0 {cwire}
Cw_vcalhi VCALHI 0 {cwire}
Cw_outp OUTP 0 {cwire}
Cw_outn OUTN 0 {cwire}
Cw_clkout CLKOUT 0 {cwire}
Cw_ckdiv CKDIV 0 {cwire}

* both outputs of stages 1 and 3 high and of stages 2 and 4 low, the common-mode state that the ring can
* hold. ngspice holds them for the operating point only, so they are free from the first step
.ic v(xvco.p1)={vdd} v(xvco.n1)={vdd} v(xvco.p2)=0 v(xvco.n2)=0
+ v(xvco.p3)={vdd} v(xvco.n3)={vdd} v(outp)=0 v(outn)=0

* with the default 1 uV voltage tolerance Newton failed at the input node of the band MSB's kit inverter, which
* the ring's switches kick through their gates, and the step collapsed (seed 2 at ff). 10 uV is far below any
* level that the bench reads
.option method=gear gminsteps=0 vntol=1e-5

* CLKOUT and the ring's differential output from EN rising, and the node voltages at the end
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* at -40 C source stepping fails with a singular matrix at the thermal nodes of the loads held at VDD, and
* passes with a 1 nS shunt on every node. A few seeds need dynamic gmin steps on top
if $&op_retry > 0
  option rshunt=1e9
end
if $&op_retry > 1
  option gminsteps=1
end
tran $&tstep $&tstop 0 $&tstep
let diff = v(outp) - v(outn)
wrdata start.txt v(clkout) diff
wrnodev state.ic
quit
.endc
.end
