errant ring margin, the ring and the replica loop broken at their balanced point, AC over every band at two VCTRL and two VBP

.include corner.inc
.include drivers.inc
.include replica_open.inc
.include nodeset.inc

* presets, then the values that this run sets
.param mismatch=0 nodes_only=0
.param vctrl_low=0 vctrl_high=0.45 vbp_low=0.3 vbp_high=0.3
.param ring_start=1e7 ring_stop=1e11 ring_points=12 replica_frequency=100
.param break_l=1e9 break_c=1 closed_l=1e-15 closed_c=1e-21
.include preset.inc
.csparam nodes_only={nodes_only}
.csparam ring_start={ring_start}
.csparam ring_stop={ring_stop}
.csparam ring_points={ring_points}
.csparam replica_frequency={replica_frequency}
.csparam vdd_level={vdd}
.csparam closed_l={closed_l}
.csparam closed_c={closed_c}

* one VCTRL and VBP point: the replica, a balance stage, and the ring's four stages broken before stage 1
.subckt bench_margin_point VCTRL VBP BAND3 BAND2 BAND1 BAND0 EN VDD

* replica, its amplifier output broken from the tail gates
Xreplica VCTRL EN VBN_DRIVE VBP VDD 0 VBN errant_replica_bias_open
Lreplica VBN_DRIVE VBN {break_l}
Creplica VBN REPLICA_DRIVE {break_c}
Vreplica REPLICA_DRIVE 0 dc 0 ac 1

* a single stage fed back to itself, crossed as in the ring. both of its loops are negative, so it holds
* the balanced point even where the ring's own common-mode loop would latch
Xbalance BALANCE_A BALANCE_B BALANCE_B BALANCE_A VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell

* stage 1's inputs held at the balanced point, filtered below a hertz so that the balance stage's own AC
* stays out, and driven on the P input only, so one sweep gives the differential and the common-mode gain
Rfilter BALANCE_A HOLD 1
Cfilter HOLD 0 1
Ehold_p INP DRIVE HOLD 0 1
Ehold_n INN 0 HOLD 0 1
Vdrive DRIVE 0 dc 0 ac 0

* four stages as in errant_vco
Xstage1 INP INN P1 N1 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xstage2 P1 N1 P2 N2 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xstage3 P2 N2 P3 N3 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xstage4 P3 N3 OUTP OUTN VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell

* stage 1's input as a load on stage 4, crossed as in the ring
Xload OUTN OUTP LOADP LOADN VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell

Cw_balance_a BALANCE_A 0 {cwire}
Cw_balance_b BALANCE_B 0 {cwire}
Cw_p1 P1 0 {cwire}
Cw_n1 N1 0 {cwire}
Cw_p2 P2 0 {cwire}
Cw_n2 N2 0 {cwire}
Cw_p3 P3 0 {cwire}
Cw_n3 N3 0 {cwire}
Cw_outp OUTP 0 {cwire}
Cw_outn OUTN 0 {cwire}
Cw_loadp LOADP 0 {cwire}
Cw_loadn LOADN 0 {cwire}
Cw_vbn VBN 0 {cwire}
.ends bench_margin_point

Vsupply VDD 0 {vdd}
Vcontrol_low VCTRL_LOW 0 {vctrl_low}
Vcontrol_high VCTRL_HIGH 0 {vctrl_high}
Vbias_low VBP_LOW 0 {vbp_low}
Vbias_high VBP_HIGH 0 {vbp_high}

* band bits as DC levels. through the kit inverter every band change flips the inverter, which sends each
* operating point into gmin stepping at about fifty times the Newton steps
Vband3 BAND3 0 0
Vband2 BAND2 0 0
Vband1 BAND1 0 0
Vband0 BAND0 0 0
Xen EN VDD bench_level level=1

* the four points side by side share one operating point a band. ngspice solves it afresh from the
* nodeset before every AC run, and a nodeset taken at one point does not converge at the far ones
Xpoint0 VCTRL_LOW VBP_LOW BAND3 BAND2 BAND1 BAND0 EN VDD bench_margin_point
Xpoint1 VCTRL_HIGH VBP_LOW BAND3 BAND2 BAND1 BAND0 EN VDD bench_margin_point
Xpoint2 VCTRL_LOW VBP_HIGH BAND3 BAND2 BAND1 BAND0 EN VDD bench_margin_point
Xpoint3 VCTRL_HIGH VBP_HIGH BAND3 BAND2 BAND1 BAND0 EN VDD bench_margin_point

Cw_vctrl_low VCTRL_LOW 0 {cwire}
Cw_vctrl_high VCTRL_HIGH 0 {cwire}
Cw_vbp_low VBP_LOW 0 {cwire}
Cw_vbp_high VBP_HIGH 0 {cwire}

* the band switches' nodes float when off, so every node gets 1 nS to ground
.option rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* balanced points, and the nodeset of the measuring run
op
if $&nodes_only > 0
  wrnodev nodes.ic
  echo "nodes 4" >> results.txt
  quit
end
let low = v(vbp_low)
let high = v(vbp_high)
let floor = v(vctrl_low)
let top = v(vctrl_high)
echo "sources $&low $&high $&floor $&top" >> results.txt
foreach point 0 1 2 3
  let rep = v(xpoint{$point}.xreplica.rep)
  let bn = v(xpoint{$point}.vbn)
  let a = v(xpoint{$point}.balance_a)
  let b = v(xpoint{$point}.balance_b)
  let p1 = v(xpoint{$point}.p1)
  let n1 = v(xpoint{$point}.n1)
  let p2 = v(xpoint{$point}.p2)
  let n2 = v(xpoint{$point}.n2)
  let p3 = v(xpoint{$point}.p3)
  let n3 = v(xpoint{$point}.n3)
  let p4 = v(xpoint{$point}.outp)
  let n4 = v(xpoint{$point}.outn)
  echo "op_point $point $&rep $&bn $&a $&b $&p1 $&n1 $&p2 $&n2 $&p3 $&n3 $&p4 $&n4" >> results.txt
end

* replica loops
ac lin 1 $&replica_frequency $&replica_frequency
foreach point 0 1 2 3
  let replica = -v(xpoint{$point}.vbn_drive) / v(xpoint{$point}.vbn)
  let replica_re = real(replica)
  let replica_im = imag(replica)
  echo "replica_loop $point $&replica_re $&replica_im" >> results.txt
end

* ring loops in every band, the replica loop closed again so that VBN has its own impedance
foreach point 0 1 2 3
  alter v.xpoint{$point}.vreplica acmag = 0
  alter l.xpoint{$point}.lreplica = $&closed_l
  alter c.xpoint{$point}.creplica = $&closed_c
  alter v.xpoint{$point}.vdrive acmag = 1
end
foreach bit3 0 1
  alter vband3 dc = $bit3 * $&vdd_level
  foreach bit2 0 1
    alter vband2 dc = $bit2 * $&vdd_level
    foreach bit1 0 1
      alter vband1 dc = $bit1 * $&vdd_level
      foreach bit0 0 1
        alter vband0 dc = $bit0 * $&vdd_level
        ac dec $&ring_points $&ring_start $&ring_stop
        foreach point 0 1 2 3
          let differential$point = (v(xpoint{$point}.outn) - v(xpoint{$point}.outp)) / (v(xpoint{$point}.inp) - v(xpoint{$point}.inn))
          let common$point = (v(xpoint{$point}.outn) + v(xpoint{$point}.outp)) / (v(xpoint{$point}.inp) + v(xpoint{$point}.inn))
        end
        wrdata ring_ac.txt differential0 common0 differential1 common1 differential2 common2 differential3 common3
        echo "ac_point $bit3 $bit2 $bit1 $bit0" >> results.txt
      end
    end
  end
end
quit
.endc
.end
