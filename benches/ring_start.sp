errant ring start at EN rising from alternating stage outputs, the ring with both buffers and the bias

.include corner.inc
.include drivers.inc

* presets, then the values that this run sets
.param band=0 vctrl=0 mismatch=1 kick=0
.param release=11p kick_at=0.3n tstep=5p tstop=2n op_retry=0
.param early=0 pause_first=1n pause_step=0.1n hold=1 rail=0.1 spread=0.05 swing=0.2 fade=0.05
.include preset.inc
* a nominal operating point as .nodeset lines, written by the bench, or nothing
.include nodes.inc
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam op_retry={op_retry}
.csparam early={early}
.csparam pause_first={pause_first}
.csparam pause_step={pause_step}
.csparam hold={hold}
.csparam level={vdd/2}
.csparam rail_low={rail*vdd}
.csparam rail_high={(1-rail)*vdd}
.csparam period_ratio={1+spread}
.csparam swing_least={swing*vdd}
.csparam fade_ratio={1-fade}

Vsupply VDD 0 {vdd}
Vcontrol VCTRL 0 {vctrl}

* logic inputs. EN is low for the operating point and starts to rise at the first picosecond
Xband BAND3 BAND2 BAND1 BAND0 VDD bench_code4 value={band}
Xen EN VDD bench_release at={release}
Xforce FORCE VDD bench_level level=0

* blocks as in errant_top
* the bias generator, whole or held at its operating point, as the bench writes it
.include bias.inc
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

* with early set, the run pauses at pause_first and then every pause_step, and at each pause the last two
* cycles are judged as the bench judges them. the run ends once they have passed at hold pauses in a row, and
* a ring that never does runs to tstop. the pauses come at set times, because a pause on a CLKOUT edge made the
* step collapse in about half the runs at ff
if $&early > 0
  stop when time > $&pause_first
end
tran $&tstep $&tstop 0 $&tstep
if $&early > 0
  let pause = pause_first
  let passes = 0
  dowhile (time[length(time) - 1] lt tstop - tstep / 2) and (passes lt $&hold)
    let steady = 0
    * the last three rising crossings of VDD/2, each marked by the index of the point before it
    let points = length(time)
    let above = v(clkout) gt $&level
    let marks = above[1, points - 1] * (1 - above[0, points - 2]) * vector(points - 1)
    let before2 = vecmax(marks)
    let marks = marks * (marks lt before2)
    let before1 = vecmax(marks)
    let marks = marks * (marks lt before1)
    let before0 = vecmax(marks)

    if before0 gt 0
      let edge0 = time[before0] + ($&level - v(clkout)[before0]) * (time[before0 + 1] - time[before0]) / (v(clkout)[before0 + 1] - v(clkout)[before0])
      let edge1 = time[before1] + ($&level - v(clkout)[before1]) * (time[before1 + 1] - time[before1]) / (v(clkout)[before1 + 1] - v(clkout)[before1])
      let edge2 = time[before2] + ($&level - v(clkout)[before2]) * (time[before2 + 1] - time[before2]) / (v(clkout)[before2 + 1] - v(clkout)[before2])
      let low0 = vecmin(v(clkout)[before0 + 1, before1])
      let low1 = vecmin(v(clkout)[before1 + 1, before2])
      let high0 = vecmax(v(clkout)[before0 + 1, before1])
      let high1 = vecmax(v(clkout)[before1 + 1, before2])
      let ring0 = v(outp)[before0 + 1, before1] - v(outn)[before0 + 1, before1]
      let ring1 = v(outp)[before1 + 1, before2] - v(outn)[before1 + 1, before2]
      let swing0 = vecmax(ring0) - vecmin(ring0)
      let swing1 = vecmax(ring1) - vecmin(ring1)
      let period0 = edge1 - edge0
      let period1 = edge2 - edge1
      let rails = (low0 le $&rail_low) and (low1 le $&rail_low) and (high0 ge $&rail_high) and (high1 ge $&rail_high)
      let even = (period0 le $&period_ratio * period1) and (period1 le $&period_ratio * period0)
      let swings = (swing0 ge $&swing_least) and (swing1 ge $&swing_least) and (swing1 ge $&fade_ratio * swing0)
      let steady = rails and even and swings
    end

    if steady eq 0
      let passes = 0
    else
      let passes = passes + 1
    end

    * a run that the step collapse aborted makes no progress on resume, so it ends here and its log fails it
    if passes lt $&hold
      let pause = pause + pause_step
      delete all
      stop when time > $&pause
      resume
      if length(time) le points
        break
      end
    end
  end
  delete all
end
let diff = v(outp) - v(outn)
wrdata start.txt v(clkout) diff
wrnodev state.ic
quit
.endc
.end
