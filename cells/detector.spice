* pico-doubler supply-ready detector
.subckt detector VOUT GND READY

* rail divider, seven ninths
* A pair of kit poly resistors sets the ratio, since a stack of MOS diodes would carry
* picoamperes at the cold corners and lag a falling rail. The wells under both resistors sit
* on VOUT, so their parasitic capacitance leads TAP instead of loading it.
XRT VOUT TAP VOUT sky130_fd_pr__res_xhigh_po w=0.35 l=1380 ; 9.4 Mohm, two units of the ratio
XRD TAP GND VOUT sky130_fd_pr__res_xhigh_po w=0.35 l=4830 ; 33 Mohm, seven units, 24 nA in all at 1.0 V
XCT VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF, trims TAP to a small lead on a fast rise

* rate memory
* XB is VOUT while READY is low and GND while it is high. The capacitor therefore makes TAP
* lead a rising rail (READY late, never early) and lag a falling one, and each edge of READY
* kicks TAP the way that confirms it. The kick decays in a few us.
XCX XB TAP sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 128 fF, about 1 us of lag with the divider

* threshold pair
* Standard gate on VOUT, LVT gate on TAP: the pair balances at VOUT = 4.5 times the
* standard-minus-LVT difference, which moves little over the corners. The LVT device has twice
* the width, so its n phi_t ln 2 term lifts the hot corners, where that difference is smallest.
XS OUT VOUT TAIL GND sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 um2, sigma about 1.2 mV
XL PL TAP TAIL GND sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 32 um2, sigma about 1 mV

* hysteresis
* READY adds a quarter to the standard side, which lowers the fall by 4.5 n phi_t ln 1.24.
XH OUT VOUT HS GND sky130_fd_pr__nfet_01v8 w=0.48 l=8 nf=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 ; a quarter of XS
XHS HS READY TAIL GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror
* The diode sits on the LVT side, so OUT is high below the threshold and with the pair unbiased
* near 0 V, which is the safe state. W/L of 2.8 keeps the pair out of triode at sf_hot and the
* mirror above 4 phi_t at ff_hot.
XPD PL PL VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=7 l=2.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 17.5 um2, sigma about 2.6 mV
XPO OUT PL VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=7 l=2.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* bias
* A poly resistor sets the tail, within a factor of 2 over the corners at a 0.6 V rail. A
* zero-VGS native's current moves about 90 times from fs_cold to sf_hot, and the pair's balance
* moves about 10 mV per decade of its current.
XRB VOUT NB VOUT sky130_fd_pr__res_xhigh_po w=0.35 l=6600 ; 45 Mohm, about 6 nA at 0.6 V and 14 nA at 1.0 V, tt
XBD NB NB GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT TAIL NB GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail twice the bias current
XCB GND NB GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate capacitance, holds the bias through rail steps

* gain stage
* XQ is a replica of the mirror at 0.21 of its W/L ratio over 0.5, against a load of 0.21 of the bias,
* so it switches where the pair balances at every corner.
XQ Y OUT VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XQL Y NB GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; load, equal to the bias

* output inverters
* READY's pull-up passes a standard-threshold PMOS and then a weak, long one, so READY stays
* below half of VOUT from 0.1 V on, where the LVT stages do not yet invert at fs_cold.
XN1 X Y GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 X Y VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 READY X GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 RU X VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; an LVT one lifts READY up to a 0.22 V rail at fs_cold
XPA READY PL RU VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB READY XB RU VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 XB READY GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 XB READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
CW_TAP TAP GND 2f
CW_TAIL TAIL GND 3f
CW_PL PL GND 2f
CW_OUT OUT GND 3f
CW_NB NB GND 2f
CW_Y Y GND 2f
CW_X X GND 2f
CW_XB XB GND 2f
CW_READY READY GND 5f
.ends detector
