errant bias generator with the ring on VBP, without mismatch or over fixed seeds drawn in the bias generator alone

.include corner.inc
.include drivers.inc
.include nodeset.inc

* presets, then the values that this run sets
.param mismatch=0 bias_mismatch=0 vctrl=0.3 seed_first=1 seed_count=30
.include preset.inc
.csparam bias_mismatch={bias_mismatch}
.csparam seed_first={seed_first}
.csparam seed_count={seed_count}

* mismatch reaches the devices inside through the instance parameter, so the ring on VBP draws none
.subckt bench_bias_drawn EN FORCE IREF VBP VMID VCALLO VCALHI VDD VSS params: mismatch=0
Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD VSS errant_bias
.ends bench_bias_drawn

Vsupply VDD 0 {vdd}
Vcontrol VCTRL 0 {vctrl}

* bench inputs
Xen EN VDD bench_level level=1
Xforce FORCE VDD bench_level level=0
Xband BAND3 BAND2 BAND1 BAND0 VDD bench_code4 value=0

* blocks as in errant_top, IREF into the pump, which sits near VCTRL
Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD 0 bench_bias_drawn mismatch={bias_mismatch}
Rpump IREF VCTRL 1k
Xvco VCTRL BAND3 BAND2 BAND1 BAND0 EN VBP OUTP OUTN VDD 0 errant_vco

Cw_vctrl VCTRL 0 {cwire}
Cw_iref IREF 0 {cwire}
Cw_vbp VBP 0 {cwire}
Cw_vmid VMID 0 {cwire}
Cw_vcallo VCALLO 0 {cwire}
Cw_vcalhi VCALHI 0 {cwire}
Cw_outp OUTP 0 {cwire}
Cw_outn OUTN 0 {cwire}

.control
set num_threads=1

if $&bias_mismatch = 0
  op
  let bias = v(vbp)
  echo "vbp_nominal $&bias" >> results.txt
  wrnodev nodes.ic
  quit
end

* mc_source parses the deck again, which draws the seed's mismatch
set seed = $&seed_first
repeat $&seed_count
  setseed $seed
  mc_source
  op
  let bias = v(vbp)
  echo "vbp_seed $seed $&bias" >> results.txt
  let next = $seed + 1
  set seed = "$&next"
end
quit
.endc
.end
