* pico-doubler range select
.subckt range_select CODE0 CODE1 CODE2 RANGE RF VOUT GND B0 B1 B2 BN0 BN1 BN2 R RN RNP

* Native switch lines swing from VOUT (on) to OFF, the off level made here from the carrier.
* PMOS lines (BN0 to BN2, RNP) swing from GND (on) to VOUT. Every NMOS whose source sits
* at OFF has its body there, in an isolated p-well once drawn.

* off level
* Three stages of a negative ladder of 5 V natives, each with its body on its anode. The 5 V
* native is in weak inversion at zero bias at every corner, where the 3.3 V native is not, so
* the ladder reaches -0.4 V from 200 mV at 70 C; 3.3 V natives gave -0.03 V at sf_hot. At the
* start every switch's source is near ground, so OFF must lie near -0.4 V to hold the 2 mm of
* native switches off at sf_hot; two stages gave -0.30 V there and the rail stalled at 0.09 V.
XCC1 X1 RF sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF a stage, OFF passes -0.25 V within 3 us at 200 mV
XD1 X1 X1 GND X1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um, since the reverse current of 4 um took 0.43 uW from the carrier at sf_hot
XD2 M1 M1 X1 M1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCM1 M1 GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC2 X2 RF sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XD3 X2 X2 M1 X2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 M2 M2 X2 M2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCM2 M2 GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC3 X3 RF sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XD5 X3 X3 M2 X3 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6 OFF OFF X3 OFF sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp
* A standard NMOS diode from GND holds OFF above about -0.75 V at 1 V input and draws little
* at 200 mV, where OFF sits near -0.4 V. An LVT clamp held OFF at -0.26 V at the hot corners,
* where the switches, all with their sources near ground at the start, passed microamperes
* and the rail stalled near 0.07 V.
XCL GND GND OFF OFF sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release level
* REL follows VOUT about 0.2 V down, from OFF up to GND, since XRU is 76 times XRD and both
* are LVT NMOS. HOLD stays at GND until REL passes the inverter's trip, 0.05 to 0.25 V of rail
* over the corners, and then falls to OFF. The capacitors keep REL on OFF and HOLD on GND
* while the off level builds up, so that HOLD starts high at every corner.
XRD REL GND OFF OFF sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 12 nA from OFF at 70 C
XRU GND VOUT REL REL sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCREL REL OFF sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XHP HOLD REL GND GND sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN HOLD REL OFF OFF sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCHOLD HOLD GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* pins
XS0 CODE0 VOUT GND OFF VOUT B0 BN0 B0N Q0 Q0N line_shifter
XS1 CODE1 VOUT GND OFF VOUT B1 BN1 B1N Q1 Q1N line_shifter
XS2 CODE2 VOUT GND OFF VOUT B2 BN2 B2N Q2 Q2N line_shifter
XSR RANGE VOUT GND OFF RNP R RNP RNL QR QRN line_shifter

* hold
* Until the release, HOLD holds both sides of each latch at OFF, so every group and the bank
* are off while the rail starts on the base, and the side that then rises meets no latch
* current. The range latch's RN side is supplied from the pin's complement (RNP), not from
* VOUT, so a VOUT pin holds RN low with no leakage into OFF.
XH0 Q0 HOLD OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 uA at sf_hot pulls a 1.5 pF line to OFF within a few us of the start
XH0N Q0N HOLD OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH1 Q1 HOLD OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH1N Q1N HOLD OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2 Q2 HOLD OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2N Q2N HOLD OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHR QR HOLD OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHRN QRN HOLD OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shorts' lines
* RN reaches the shorts through 1 Mohm, so that at the carrier it follows the idle bank's
* nodes through the shorts' gate capacitance instead of charging it every cycle. With a stiff
* line the idle bank took 0.15 uW at ss_cold, against 0.1 uW.
XRRN RNL RN GND sky130_fd_pr__res_xhigh_po w=0.35 l=135

* wire loads: lines across the multiplier
CW_B0 B0 GND 40f
CW_B1 B1 GND 40f
CW_B2 B2 GND 40f
CW_BN0 BN0 GND 40f
CW_BN1 BN1 GND 40f
CW_BN2 BN2 GND 40f
CW_R R GND 60f
CW_RN RN GND 60f
CW_RNP RNP GND 30f
CW_OFF OFF GND 50f
.ends range_select

* One pin to a line in the off level's domain
* The pin is read by an inverter from VOUT and GND, so a GND pin is a 0 at any rail. OUT is
* pulled up from the pin itself, so with a GND pin its PMOS is off by a full VOUT and draws no
* leakage from VOUT into OFF. QA and QB, below the natives, take the hold devices of range
* select. Cascodes keep every 1.8 V device within 1.95 V at 1 V input: thick-oxide PMOS with
* their gates on OFF above the lines, natives with their gates on GND below them. LVT cascodes
* with their gates on GND gave no pull-up below a 0.45 V rail at sf_hot, and the rail stalled
* at 0.37 V with the bank joined. The thick PMOS cascodes have their well on VOUT, since with it
* on their sources the node above an off line sank to 0.25 V above OFF, 1.98 V below the LVT
* pull-up's gate at tt with 1 V input. The latch is cross-coupled from the nodes below the natives,
* since a gate on a line would see VOUT less OFF, 2.2 V at 1 V input.
.subckt line_shifter PIN VOUT GND OFF SUPPLYB OUT X OUTB QA QB

* pin stage
XP1 X PIN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; leaks 1 nA at fs_cold with a VOUT pin, where W = 2 um at L = 0.35 um leaked 42 nA
XN1 X PIN GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; outweighs XP1's leakage at ff_hot from a 0.25 V rail

* pull-ups
XPA MA X PIN VOUT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 ; 0.18 uA at 0.3 V at ss_cold lifts the 3 pF of R in a few us; off by a full VOUT with a GND pin, so its width costs no leakage
XCA OUT OFF MA VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=4.35 as=7.25 pd=42.32 ps=63.48
XPB MB PIN SUPPLYB VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outweighs XNB on a GND pin, so a line coupled up by the rising rail falls back; leaks 8 nA at ff_hot from VOUT into OFF with a VOUT pin
XCB OUTB OFF MB VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch
XKA OUT GND QA OFF sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA QA QB OFF OFF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong, since it holds the line at OFF against the coupling of the switches it drives
XKB OUTB GND QB OFF sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB QB PIN OFF OFF sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds OUTB at OFF with a VOUT pin, which the LVT cross-coupled from QA did not at ff_hot: OUTB rose on leakage, and the line sat at OFF against its pull-up with 82 uA from a 0.5 V rail
XNX QA X OFF OFF sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeps a GND pin's line at OFF at any rail after the release; with a VOUT pin its gate sits 0.45 V above OFF and the thick oxide passes at most a few nA at 70 C
.ends line_shifter
