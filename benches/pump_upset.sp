errant detector and pump in lock with a charge hit on one detector node, REF and FB aligned and VCTRL held

.include header.spice
.include cells.spice
.include drivers.inc

.param mismatch=0 icode=16 vctrl_v=0.3 lag=0 period=4n first=0.5n pace_at=-1n

* supplies and the held control voltage
vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vcontrol vctrl 0 {vctrl_v}

* clocks with 20 ps edges, FB lag seconds behind REF; each source is the complement of its pin
vref_source ref_source 0 pulse({vdd} 0 {first} 20p 20p {period/2-20p} {period})
vfb_source fb_source 0 pulse({vdd} 0 {first+lag} 20p 20p {period/2-20p} {period})
vrstb_source rstb_source 0 pwl(0 {vdd} {first/2} {vdd} {first/2+20p} 0)
xref ref_source ref vdrive bench_driver
xfb fb_source fb vdrive bench_driver
xrstb rstb_source rstb vdrive bench_driver

* static inputs
ven_source en_source 0 0
vforce_source force_source 0 {vdd}
xen en_source en vdrive bench_driver
xforce force_source force vdrive bench_driver
vicode5_source icode5_source 0 {vdd*(1-floor(icode/32)+2*floor(icode/64))}
vicode4_source icode4_source 0 {vdd*(1-floor(icode/16)+2*floor(icode/32))}
vicode3_source icode3_source 0 {vdd*(1-floor(icode/8)+2*floor(icode/16))}
vicode2_source icode2_source 0 {vdd*(1-floor(icode/4)+2*floor(icode/8))}
vicode1_source icode1_source 0 {vdd*(1-floor(icode/2)+2*floor(icode/4))}
vicode0_source icode0_source 0 {vdd*(1-icode+2*floor(icode/2))}
xicode5 icode5_source icode5 vdrive bench_driver
xicode4 icode4_source icode4 vdrive bench_driver
xicode3 icode3_source icode3 vdrive bench_driver
xicode2 icode2_source icode2 vdrive bench_driver
xicode1 icode1_source icode1 vdrive bench_driver
xicode0 icode0_source icode0 vdrive bench_driver

* bias first and pump next, as in the pump current deck, so that a seed draws the same mismatch in both
xbias en force iref vbp vmid vcallo vcalhi vdd 0 errant_bias
xcp up2 up1 up0 upb2 upb1 upb0 dn2 dn1 dn0 dnb2 dnb1 dnb0 icode5 icode4 icode3 icode2 icode1 icode0 iref en vctrl vdd 0 errant_cp
xpfd ref fb rstb up2 up1 up0 upb2 upb1 upb0 dn2 dn1 dn0 dnb2 dnb1 dnb0 vdd 0 errant_pfd

cw_ref ref 0 {cwire}
cw_fb fb 0 {cwire}
cw_rstb rstb 0 {cwire}
cw_up2 up2 0 {cwire}
cw_up1 up1 0 {cwire}
cw_up0 up0 0 {cwire}
cw_upb2 upb2 0 {cwire}
cw_upb1 upb1 0 {cwire}
cw_upb0 upb0 0 {cwire}
cw_dn2 dn2 0 {cwire}
cw_dn1 dn1 0 {cwire}
cw_dn0 dn0 0 {cwire}
cw_dnb2 dnb2 0 {cwire}
cw_dnb1 dnb1 0 {cwire}
cw_dnb0 dnb0 0 {cwire}
cw_iref iref 0 {cwire}
cw_vbp vbp 0 {cwire}
cw_vmid vmid 0 {cwire}
cw_vcallo vcallo 0 {cwire}
cw_vcalhi vcalhi 0 {cwire}

* the hit, a double-exponential current source on one node, or none in the reference run
.include hit.inc

* time-step pacer
* the kit's devices do not shorten the step where they switch, and Newton stalls in the reset path under a
* step much over 3 ps. a 22 ps sine on 1 pF holds the step near 2 ps from about 110 ps before each rising
* REF edge to 310 ps after it, 90 ps around each falling edge and from 30 ps before pace_at, the hit's time,
* to 230 ps after it. the run's step limit holds elsewhere
.func pace_fraction(x) {x-floor(x)}
.func pace_bump(x, c, h) {pow(1-min(1, pow((x-c)/h, 2)), 2)}
.func pace_edges(p) {pace_bump(pace_fraction(p+0.05), 0.075, 0.0533)+pace_bump(pace_fraction(p+0.05), 0.555, 0.023)}
bpace pace 0 v=1.2*sin(2*pi*time/22p)*min(1, 3*(pace_edges((time-first)/period)+pace_bump(time, pace_at+100p, 130p)))
cpace pace 0 1p

.options method=gear

.include run.inc
.end
