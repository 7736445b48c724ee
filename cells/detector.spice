* pico-doubler supply-ready detector
.subckt detector VOUT GND READY

* threshold: standard against native
* The native load at zero gate-source voltage sets a current near its own threshold, and the
* long standard device overtakes it once VOUT nears the difference of the two thresholds.
* Two natives in series halve the load current, which stays under 100 nA at 1.0 V.
XLOADA VOUT SENSE LOADMID GND sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.9 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XLOADB LOADMID SENSE SENSE GND sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.9 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSENSE SENSE VOUT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger, SENSE to READY
* Its hysteresis on SENSE maps to the rail through the threshold stage's gain.
* LVT devices, since the trigger must still switch with VOUT near 0.45 V at ss_cold.
XP1 PMID SENSE VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 READY SENSE PMID VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 READY SENSE NMID GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 NMID SENSE GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF PMID READY GND VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF NMID READY VOUT GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
CW_SENSE SENSE GND 5f
CW_LOADMID LOADMID GND 1f
CW_READY READY GND 10f
.ends detector
