* Shunt output limiter

.subckt limiter VOUT GND

* level shift
* One PMOS with its well on its source drops about 0.9 V at the knee current of 18 nA, so the
* shunt gate follows VOUT almost one to one above the knee. A long channel keeps the drop high.
XP1 sense sense VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow and long for a high drop at nA

* gate pull-down, 40 Mohm
* The xhigh poly loses its temperature coefficient (-0.25 %/K) and its noise in ngspice. Its real
* drift moves the knee by under 10 mV and the hot leakage by under 5 %.
XR1 sense r1 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment, 20 in series
XR2 r1 r2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR3 r2 r3 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR4 r3 r4 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR5 r4 r5 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR6 r5 r6 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR7 r6 r7 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR8 r7 r8 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR9 r8 r9 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR10 r9 r10 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR11 r10 r11 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR12 r11 r12 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR13 r12 r13 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR14 r13 r14 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR15 r14 r15 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR16 r15 r16 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR17 r16 r17 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR18 r17 r18 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR19 r18 r19 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR20 r19 GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment

* gate strap
* The sense node reaches the shunt gates through a short poly strap, so a testbench can
* break the loop across it. Its 100 ohm adds no pole below 1 GHz.
XR21 sense gate sky130_fd_pr__res_generic_po w=0.5 l=1 ; about 100 ohm

* lead capacitor, 25 fF
* It adds a zero near the sense pole and lifts the worst phase margin from 57 to 69 deg.
* A larger one couples fast VOUT ramps onto the gate and lets the shunt draw current early.
XC1 VOUT sense sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; bottom plate on the stiff rail

* shunt, ten 10 um fingers
XM1 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 100 um in all sinks 1 mA at 0.71 V gate
XM2 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; minimum length for gate area per mA
XM3 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XM4 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XM5 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XM6 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XM7 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XM8 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XM9 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger
XM10 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; finger

* wire loads
Cw1 sense GND 10f ; wire load, stack drain to the strap
Cw2 gate GND 20f ; wire load, gate runner over the fingers
Cw3 VOUT GND 35f ; wire load, shunt drain strap and lead capacitor bottom plate

.ends limiter
