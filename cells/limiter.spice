* Shunt output limiter

.subckt limiter VOUT GND

* level shift
* One PMOS with its well on its source drops about 1.0 V at the knee current of 60 to 70 nA, so
* the shunt gate follows VOUT almost one to one above the knee. A long channel keeps the drop high.
XP1 sense sense VOUT VOUT sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wide enough to carry the 10 Mohm pull-down at the knee

* gate pull-down, 10 Mohm
* The xhigh poly loses its temperature coefficient (-0.25 %/K) and its noise in ngspice. Its real
* drift moves the knee by under 10 mV and the hot leakage by under 5 %.
* With the feed-forward capacitor it sets a 5 us time constant at the gate, long against the
* 1 V start-up edge and short against the 200 mV start-up, which lifts the gate by 0.1 V at most.
XR1 sense r1 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment, 5 in series
XR2 r1 r2 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR3 r2 r3 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR4 r3 r4 GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment
XR5 r4 GND GND sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm segment

* hot-corner pull-down
* A zero-gate 5 V native sinks a few nA at the cold corners and 250 to 520 nA at the hot
* corners. Behind a diode it draws only once the gate nears the knee, so it lifts the hot knees
* by 60 to 100 mV without adding leakage at 0.8 V. The high range carries about 1 V of ripple
* at the hot corners, and a lower limit there would pull its troughs further below READY's fall level.
XD1 sense sense comp GND sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; off below about 0.3 V at the gate
XN1 comp GND GND GND sky130_fd_pr__nfet_05v0_nvt w=1.26 l=0.9 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; zero-gate sink, strong only when hot

* gate strap
* The sense node reaches the shunt gates through a short poly strap, so a testbench can
* break the loop across it. Its 100 ohm adds no pole below 1 GHz.
XR21 sense gate sky130_fd_pr__res_generic_po w=0.5 l=1 ; about 100 ohm

* feed-forward capacitor, 160 fF
* It carries VOUT's start-up edge and charge packets onto the gate faster than the PMOS can,
* so the shunt holds the crest and not only the mean. Against the gate's capacitance it couples
* 0.44 of a fast step while the shunt is off. A larger one also clamps the crests of the
* 1 V ripple at the hot corners, and the high range then starts slowly with its troughs near 0 V.
XC1 VOUT sense sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; bottom plate on the stiff rail

* shunt, fifty 10 um fingers
XM1 VOUT gate GND GND sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08 ; sinks 2.5 mA crests below 1.84 V with 2 V input at ss_cold

* wire loads
Cw1 sense GND 10f ; wire load, stack drain to the strap
Cw2 gate GND 100f ; wire load, gate runner over the fingers
Cw3 VOUT GND 60f ; wire load, shunt drain strap and feed-forward bottom plate
Cw4 comp GND 2f ; wire load, diode to native sink

.ends limiter
