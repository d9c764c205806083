* loop filter, both capacitors returned to vdd because the ring is steered by vdd - vctrl

.subckt errant_filter VCTRL VZ VDD
R1 VCTRL VZ {4k*rscale} $ zero at 1.6 MHz with c1, icp*r1 tracks the bias resistor
C1 VZ VDD {25p*cscale} $ integrating capacitor, 25 times c2
C2 VCTRL VDD {1p*cscale} $ ripple pole at 41 MHz, low enough for the t/2 sampling delay
.ends errant_filter
