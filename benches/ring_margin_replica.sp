errant ring margin, the replica loop broken at VBN with the stages' tail load on the amplifier side, AC at two VCTRL and two VBP

.include corner.inc
.include drivers.inc
.include replica_open.inc

* presets, then the values that this run sets
.param mismatch=0
.param vctrl_low=0 vctrl_high=0.45 vbp_low=0.3 vbp_high=0.3
.param sweep_start=1e4 sweep_stop=1e11 sweep_points=10
.param break_l=1e9 break_c=1
.include preset.inc
.csparam sweep_start={sweep_start}
.csparam sweep_stop={sweep_stop}
.csparam sweep_points={sweep_points}

* one VCTRL and VBP point. the tail gates move to the sense side when the loop opens, so the amplifier side
* gets a copy of them: five delay cells, each fed back to itself crossed so it holds its balanced point.
* errant_vco puts four stages and the half-size replica on VBN, so the copy is half a cell heavy and the
* margin errs low
.subckt bench_replica_point VCTRL VBP EN VDD
Xreplica VCTRL EN VBN_DRIVE VBP VDD 0 VBN errant_replica_bias_open
Lreplica VBN_DRIVE VBN {break_l}
Creplica VBN REPLICA_DRIVE {break_c}
Vreplica REPLICA_DRIVE 0 dc 0 ac 1

Xcopy1 COPY1_A COPY1_B COPY1_B COPY1_A VBN_DRIVE VBP VCTRL 0 0 0 0 VDD 0 errant_delay_cell
Xcopy2 COPY2_A COPY2_B COPY2_B COPY2_A VBN_DRIVE VBP VCTRL 0 0 0 0 VDD 0 errant_delay_cell
Xcopy3 COPY3_A COPY3_B COPY3_B COPY3_A VBN_DRIVE VBP VCTRL 0 0 0 0 VDD 0 errant_delay_cell
Xcopy4 COPY4_A COPY4_B COPY4_B COPY4_A VBN_DRIVE VBP VCTRL 0 0 0 0 VDD 0 errant_delay_cell
Xcopy5 COPY5_A COPY5_B COPY5_B COPY5_A VBN_DRIVE VBP VCTRL 0 0 0 0 VDD 0 errant_delay_cell

Cw_vbn VBN 0 {cwire}
Cw_copy1_a COPY1_A 0 {cwire}
Cw_copy1_b COPY1_B 0 {cwire}
Cw_copy2_a COPY2_A 0 {cwire}
Cw_copy2_b COPY2_B 0 {cwire}
Cw_copy3_a COPY3_A 0 {cwire}
Cw_copy3_b COPY3_B 0 {cwire}
Cw_copy4_a COPY4_A 0 {cwire}
Cw_copy4_b COPY4_B 0 {cwire}
Cw_copy5_a COPY5_A 0 {cwire}
Cw_copy5_b COPY5_B 0 {cwire}
Cw_vbn_drive VBN_DRIVE 0 {cwire}
.ends bench_replica_point

Vsupply VDD 0 {vdd}
Vcontrol_low VCTRL_LOW 0 {vctrl_low}
Vcontrol_high VCTRL_HIGH 0 {vctrl_high}
Vbias_low VBP_LOW 0 {vbp_low}
Vbias_high VBP_HIGH 0 {vbp_high}
Xen EN VDD bench_level level=1

Xpoint0 VCTRL_LOW VBP_LOW EN VDD bench_replica_point
Xpoint1 VCTRL_HIGH VBP_LOW EN VDD bench_replica_point
Xpoint2 VCTRL_LOW VBP_HIGH EN VDD bench_replica_point
Xpoint3 VCTRL_HIGH VBP_HIGH EN VDD bench_replica_point

* the band switches' nodes float with the bits low, so every node gets 1 nS to ground
.option rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
ac dec $&sweep_points $&sweep_start $&sweep_stop
let replica0 = -v(xpoint0.vbn_drive) / v(xpoint0.vbn)
let replica1 = -v(xpoint1.vbn_drive) / v(xpoint1.vbn)
let replica2 = -v(xpoint2.vbn_drive) / v(xpoint2.vbn)
let replica3 = -v(xpoint3.vbn_drive) / v(xpoint3.vbn)
wrdata replica_ac.txt replica0 replica1 replica2 replica3
echo "sweep 4" >> results.txt
quit
.endc
.end
