* pico-doubler range select
.subckt range_select CODE0 CODE1 CODE2 RANGE VOUT GND B0 B1 B2 BN0 BN1 BN2 R RN

* Inverters run from VOUT and sit in weak inversion at 0.6 V. Long channels keep the
* leakage of the eight inverters near 1 nA at tt. The true lines are restored by a
* second inverter, so a pin tied through a long wire still drives the switch gates rail to rail.

* complement lines
XN0 BN0 CODE0 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 BN0 CODE0 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 BN1 CODE1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 BN1 CODE1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 BN2 CODE2 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 BN2 CODE2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR RN RANGE GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR RN RANGE VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* true lines
XNT0 B0 BN0 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT0 B0 BN0 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT1 B1 BN1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT1 B1 BN1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNT2 B2 BN2 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT2 B2 BN2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNTR R RN GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTR R RN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads: lines across the multiplier
CW_B0 B0 GND 40f
CW_B1 B1 GND 40f
CW_B2 B2 GND 40f
CW_BN0 BN0 GND 40f
CW_BN1 BN1 GND 40f
CW_BN2 BN2 GND 40f
CW_R R GND 60f
CW_RN RN GND 60f
.ends range_select
