forcing path, filter leakage with FORCE low

* forcing.py supplies the models, the cells, errant_vco_held, bench_driver and vhold
* the filter is replaced by two sources at vhold, so their currents are the charge lost by c1 and c2
.param mismatch=0
Vsupply VDD 0 {vdd}
Vdrive VDRIVE 0 {vdd}
Ven_source en_source 0 0
Xen_driver en_source EN VDRIVE bench_driver
Vforce_source force_source 0 {vdd}
Xforce_driver force_source FORCE VDRIVE bench_driver
Vvsel1_source vsel1_source 0 {vdd}
Xvsel1_driver vsel1_source VSEL1 VDRIVE bench_driver
Vvsel0_source vsel0_source 0 {vdd}
Xvsel0_driver vsel0_source VSEL0 VDRIVE bench_driver
Vband3_source band3_source 0 0
Xband3_driver band3_source BAND3 VDRIVE bench_driver
Vband2_source band2_source 0 {vdd}
Xband2_driver band2_source BAND2 VDRIVE bench_driver
Vband1_source band1_source 0 {vdd}
Xband1_driver band1_source BAND1 VDRIVE bench_driver
Vband0_source band0_source 0 {vdd}
Xband0_driver band0_source BAND0 VDRIVE bench_driver

Vhold_vctrl VCTRL 0 {vhold}
Vhold_vz VZ 0 {vhold}

Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD 0 errant_bias
Xcal VCTRL VZ VMID VCALLO VCALHI VSEL1 VSEL0 FORCE VDD 0 errant_calswitch
Xvco VCTRL BAND3 BAND2 BAND1 BAND0 EN VBP OUTP OUTN VDD 0 errant_vco_held
* the pump's input diode, about 0.3 V at 10 uA, stands in for the pump
Riref IREF 0 30k
Cw_iref IREF 0 {cwire}
Cw_vbp VBP 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vcallo VCALLO 0 {cwire}
Cw_vcalhi VCALHI 0 {cwire}
Cw_outp OUTP 0 {cwire}
Cw_outn OUTN 0 {cwire}
.options rshunt=1e12

.control
set num_threads=1
op
let leak_vctrl = -i(vhold_vctrl)
let leak_vz = -i(vhold_vz)
print leak_vctrl leak_vz
quit
.endc
.end
