errant ring margin, the ring and the replica loop broken at their balanced point, AC over every band at two VCTRL and two VBP

.include corner.inc
.include drivers.inc
.include replica_open.inc
.include nodeset.inc

* presets, then the values that this run sets
.param mismatch=0 nodes_only=0
.param vctrl_low=0 vctrl_high=0.45 vbp_low=0.3 vbp_high=0.3
.param ring_start=1e6 ring_stop=1e11 ring_points=20 replica_frequency=100
.param break_l=1e9 break_c=1 closed_l=1e-15 closed_c=1e-21
.include preset.inc
.csparam nodes_only={nodes_only}
.csparam vctrl_low={vctrl_low}
.csparam vctrl_high={vctrl_high}
.csparam vbp_low={vbp_low}
.csparam vbp_high={vbp_high}
.csparam ring_start={ring_start}
.csparam ring_stop={ring_stop}
.csparam ring_points={ring_points}
.csparam replica_frequency={replica_frequency}
.csparam vdd_level={vdd}
.csparam break_l={break_l}
.csparam break_c={break_c}
.csparam closed_l={closed_l}
.csparam closed_c={closed_c}

Vsupply VDD 0 {vdd}
Vcontrol VCTRL 0 {vctrl_low}
Vbias VBP 0 {vbp_low}

* band bits as DC levels. through the kit inverter every band change flips the inverter, which sends each
* operating point into gmin stepping at about fifty times the Newton steps
Vband3 BAND3 0 0
Vband2 BAND2 0 0
Vband1 BAND1 0 0
Vband0 BAND0 0 0
Xen EN VDD bench_level level=1

* replica, its amplifier output broken from the tail gates
Xreplica VCTRL EN VBN_DRIVE VBP VDD 0 VBN errant_replica_bias_open
Lreplica VBN_DRIVE VBN {break_l}
Creplica VBN REPLICA_DRIVE {break_c}
Vreplica REPLICA_DRIVE 0 dc 0 ac 0

* four stages as in errant_vco, stage 1 fed from the break
Xstage1 INP INN P1 N1 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xstage2 P1 N1 P2 N2 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xstage3 P2 N2 P3 N3 VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell
Xstage4 P3 N3 OUTP OUTN VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell

* stage 1's input as a load on stage 4, crossed as in the ring
Xload OUTN OUTP LOADP LOADN VBN VBP VCTRL BAND3 BAND2 BAND1 BAND0 VDD 0 errant_delay_cell

* ring break, closed at DC and open at every swept frequency. only the P input is driven, so one sweep
* gives both the differential and the common-mode gain of the symmetric ring
Lbreak_p OUTN INP {break_l}
Lbreak_n OUTP INN {break_l}
Cdrive_p INP DRIVEP {break_c}
Cdrive_n INN DRIVEN {break_c}
Vdrive_p DRIVEP 0 dc 0 ac 1
Vdrive_n DRIVEN 0 dc 0 ac 0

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
Cw_vbp VBP 0 {cwire}
Cw_vctrl VCTRL 0 {cwire}

* the band switches' nodes float when off, so every node gets 1 nS to ground
.option rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* a balanced point for the nodeset of the measuring run
if $&nodes_only > 0
  op
  wrnodev nodes.ic
  quit
end

foreach vbp_value $&vbp_low $&vbp_high
  alter vbias dc = $vbp_value
  foreach vctrl_value $&vctrl_low $&vctrl_high
    alter vcontrol dc = $vctrl_value
    alter vband3 dc = 0
    alter vband2 dc = 0
    alter vband1 dc = 0
    alter vband0 dc = 0

    * balanced point
    op
    let rep = v(xreplica.rep)
    let bias = v(vbp)
    let bn = v(vbn)
    let p1 = v(p1)
    let n1 = v(n1)
    let p2 = v(p2)
    let n2 = v(n2)
    let p3 = v(p3)
    let n3 = v(n3)
    let p4 = v(outp)
    let n4 = v(outn)
    echo "op_point $vbp_value $vctrl_value $&rep $&bias $&bn $&p1 $&n1 $&p2 $&n2 $&p3 $&n3 $&p4 $&n4"

    * replica loop
    alter lreplica = $&break_l
    alter creplica = $&break_c
    alter vdrive_p acmag = 0
    alter vreplica acmag = 1
    ac lin 1 $&replica_frequency $&replica_frequency
    let replica = -v(vbn_drive) / v(vbn)
    let replica_re = real(replica)
    let replica_im = imag(replica)
    echo "replica_loop $vbp_value $vctrl_value $&replica_re $&replica_im"

    * ring loop in every band, the replica loop closed again so VBN has its own impedance
    alter lreplica = $&closed_l
    alter creplica = $&closed_c
    alter vdrive_p acmag = 1
    alter vreplica acmag = 0
    foreach bit3 0 1
      alter vband3 dc = $bit3 * $&vdd_level
      foreach bit2 0 1
        alter vband2 dc = $bit2 * $&vdd_level
        foreach bit1 0 1
          alter vband1 dc = $bit1 * $&vdd_level
          foreach bit0 0 1
            alter vband0 dc = $bit0 * $&vdd_level
            ac dec $&ring_points $&ring_start $&ring_stop
            let differential = (v(outn) - v(outp)) / (v(inp) - v(inn))
            let common = (v(outn) + v(outp)) / (v(inp) + v(inn))
            wrdata ring_ac.txt differential common
            echo "ac_point $vbp_value $vctrl_value $bit3 $bit2 $bit1 $bit0"
          end
        end
      end
    end
  end
end
quit
.endc
.end
