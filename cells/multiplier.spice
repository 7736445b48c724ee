* pico-doubler multiplier
.subckt multiplier RF VOUT GND N1 N2 N3 B0 B1 B2 BN0 BN1 BN2 R RN

* Diodes are 3.3 V natives at L = 0.9 um. At L = 0.5 um the native sits in moderate
* inversion at zero bias and rectifies about 3:1 at +/-0.2 V, so the short bin was dropped.
* Units grow by the measured body factor of each diode's source level (1 to 16 from D1 to D8).
* The base group is always on; groups of 2, 4 and 8 units follow B0 to B2, so code 0 to 7
* spans 11 to 25 units. Each group's switch sits at its diode's DC terminal, so no switch
* carries the carrier, and each switch drops about 1 mV at its group's peak current at 0 C.

* pump capacitors, bottom plate on RF
XCP1 A1 RF sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF, 7 mV more at fs_cold than 14 pF
XCP2 A2 RF sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCP3 A3 RF sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCP4 A4 RF sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* range pump capacitors, wired to RF in both ranges
XCR1 AR1 RF sky130_fd_pr__cap_mim_m3_1 w=150 l=150 ; 45 pF, droop near 22 mV at 10 uA, the rest of 320 pF
XCR2 AR2 RF sky130_fd_pr__cap_mim_m3_1 w=150 l=150
XCR3 AR3 RF sky130_fd_pr__cap_mim_m3_1 w=150 l=150
XCR4 AR4 RF sky130_fd_pr__cap_mim_m3_1 w=150 l=150

* storage capacitors
XCS1 N1 GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF, holds the stage through a carrier cycle
XCS2 N2 GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS3 N3 GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* low array
* D1 clamp, unit 1 um
XD1B GND GND A1 GND sky130_fd_pr__nfet_03v3_nvt w=11 l=0.9 nf=11 ad=1.45 as=2.03 pd=12.9 ps=18.06 ; base of 11 units, near the width of highest output at tt
XD1G0 D1G0 D1G0 A1 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; groups of 2, 4 and 8 units reach 25 at code 7, which gives fs_cold 0.711 V beside the detector's 60 nA, where 23 gave 0.697 V
XS1G0 D1G0 B0 GND GND sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; LVT at ground: 1 mV at the group's peak current at 0 C, off at zero gate
XD1G1 D1G1 D1G1 A1 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XS1G1 D1G1 B1 GND GND sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XD1G2 D1G2 D1G2 A1 GND sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XS1G2 D1G2 B2 GND GND sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* D2 transfer, unit 1.5 um
XD2B A1 A1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=16.5 l=0.9 nf=11 ad=2.175 as=3.045 pd=17.9 ps=25.06
XD2G0 A1 A1 D2G0 GND sky130_fd_pr__nfet_03v3_nvt w=3 l=0.9 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XS2G0 D2G0 B0 N1 GND sky130_fd_pr__nfet_03v3_nvt w=3 l=0.9 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD2G1 A1 A1 D2G1 GND sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XS2G1 D2G1 B1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD2G2 A1 A1 D2G2 GND sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XS2G2 D2G2 B2 N1 GND sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; native, 0.5 V of gate drive at N1, 1 mV at 2.4 uA peak

* D3 clamp, unit 2.2 um
XD3B N1 N1 A2 GND sky130_fd_pr__nfet_03v3_nvt w=24.2 l=0.9 nf=11 ad=3.19 as=4.466 pd=24.9 ps=34.86
XD3G0 D3G0 D3G0 A2 GND sky130_fd_pr__nfet_03v3_nvt w=4.4 l=0.9 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
XS3G0 D3G0 B0 N1 GND sky130_fd_pr__nfet_03v3_nvt w=3 l=0.9 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD3G1 D3G1 D3G1 A2 GND sky130_fd_pr__nfet_03v3_nvt w=8.8 l=0.9 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94
XS3G1 D3G1 B1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD3G2 D3G2 D3G2 A2 GND sky130_fd_pr__nfet_03v3_nvt w=17.6 l=0.9 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9
XS3G2 D3G2 B2 N1 GND sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* D4 transfer, unit 3.3 um
XD4B A2 A2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=36.3 l=0.9 nf=11 ad=4.785 as=6.699 pd=35.9 ps=50.26
XD4G0 A2 A2 D4G0 GND sky130_fd_pr__nfet_03v3_nvt w=6.6 l=0.9 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36
XS4G0 D4G0 B0 N2 GND sky130_fd_pr__nfet_03v3_nvt w=4.2 l=0.9 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XD4G1 A2 A2 D4G1 GND sky130_fd_pr__nfet_03v3_nvt w=13.2 l=0.9 nf=4 ad=1.914 as=2.871 pd=14.36 ps=21.54
XS4G1 D4G1 B1 N2 GND sky130_fd_pr__nfet_03v3_nvt w=8.4 l=0.9 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
XD4G2 A2 A2 D4G2 GND sky130_fd_pr__nfet_03v3_nvt w=26.4 l=0.9 nf=8 ad=3.828 as=4.785 pd=28.72 ps=35.9
XS4G2 D4G2 B2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=16.8 l=0.9 nf=2 ad=2.436 as=4.872 pd=17.38 ps=34.76 ; native, 0.35 V of drive at N2

* D5 clamp, unit 4.9 um
XD5B N2 N2 A3 GND sky130_fd_pr__nfet_03v3_nvt w=53.9 l=0.9 nf=11 ad=7.105 as=9.947 pd=51.9 ps=72.66
XD5G0 D5G0 D5G0 A3 GND sky130_fd_pr__nfet_03v3_nvt w=9.8 l=0.9 nf=2 ad=1.421 as=2.842 pd=10.38 ps=20.76
XS5G0 D5G0 B0 N2 GND sky130_fd_pr__nfet_03v3_nvt w=4.2 l=0.9 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XD5G1 D5G1 D5G1 A3 GND sky130_fd_pr__nfet_03v3_nvt w=19.6 l=0.9 nf=4 ad=2.842 as=4.263 pd=20.76 ps=31.14
XS5G1 D5G1 B1 N2 GND sky130_fd_pr__nfet_03v3_nvt w=8.4 l=0.9 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
XD5G2 D5G2 D5G2 A3 GND sky130_fd_pr__nfet_03v3_nvt w=39.2 l=0.9 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
XS5G2 D5G2 B2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=16.8 l=0.9 nf=2 ad=2.436 as=4.872 pd=17.38 ps=34.76

* D6 transfer, unit 7.3 um
XD6B A3 A3 N3 GND sky130_fd_pr__nfet_03v3_nvt w=80.3 l=0.9 nf=11 ad=10.58 as=14.82 pd=75.9 ps=106.3
XD6G0 A3 A3 D6G0 GND sky130_fd_pr__nfet_03v3_nvt w=14.6 l=0.9 nf=2 ad=2.117 as=4.234 pd=15.18 ps=30.36
XS6G0 D6G0 B0 N3 GND sky130_fd_pr__nfet_03v3_nvt w=4.6 l=0.5 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
XD6G1 A3 A3 D6G1 GND sky130_fd_pr__nfet_03v3_nvt w=29.2 l=0.9 nf=4 ad=4.234 as=6.351 pd=30.36 ps=45.54
XS6G1 D6G1 B1 N3 GND sky130_fd_pr__nfet_03v3_nvt w=9.2 l=0.5 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
XD6G2 A3 A3 D6G2 GND sky130_fd_pr__nfet_03v3_nvt w=58.4 l=0.9 nf=8 ad=8.468 as=10.59 pd=60.72 ps=75.9
XS6G2 D6G2 B2 N3 GND sky130_fd_pr__nfet_03v3_nvt w=18.4 l=0.5 nf=2 ad=2.668 as=5.336 pd=18.98 ps=37.96 ; native at L = 0.5 um, only VOUT/4 of drive at N3; off at -0.5 V

* D7 clamp, unit 10.8 um
XD7B N3 N3 A4 GND sky130_fd_pr__nfet_03v3_nvt w=118.8 l=0.9 nf=11 ad=15.66 as=21.92 pd=110.9 ps=155.3
XD7G0 D7G0 D7G0 A4 GND sky130_fd_pr__nfet_03v3_nvt w=21.6 l=0.9 nf=2 ad=3.132 as=6.264 pd=22.18 ps=44.36
XS7G0 D7G0 B0 N3 GND sky130_fd_pr__nfet_03v3_nvt w=4.6 l=0.5 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
XD7G1 D7G1 D7G1 A4 GND sky130_fd_pr__nfet_03v3_nvt w=43.2 l=0.9 nf=4 ad=6.264 as=9.396 pd=44.36 ps=66.54
XS7G1 D7G1 B1 N3 GND sky130_fd_pr__nfet_03v3_nvt w=9.2 l=0.5 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
XD7G2 D7G2 D7G2 A4 GND sky130_fd_pr__nfet_03v3_nvt w=86.4 l=0.9 nf=8 ad=12.53 as=15.66 pd=88.72 ps=110.9
XS7G2 D7G2 B2 N3 GND sky130_fd_pr__nfet_03v3_nvt w=18.4 l=0.5 nf=2 ad=2.668 as=5.336 pd=18.98 ps=37.96

* D8 transfer, unit 16 um
XD8B A4 A4 VOUT GND sky130_fd_pr__nfet_03v3_nvt w=176 l=0.9 nf=11 ad=23.2 as=32.48 pd=162.9 ps=228.1
XD8G0 A4 A4 D8G0 GND sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XS8G0 D8G0 BN0 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16
XD8G1 A4 A4 D8G1 GND sky130_fd_pr__nfet_03v3_nvt w=64 l=0.9 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XS8G1 D8G1 BN1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=42 l=0.35 nf=4 ad=6.09 as=9.135 pd=43.16 ps=64.74
XD8G2 A4 A4 D8G2 GND sky130_fd_pr__nfet_03v3_nvt w=128 l=0.9 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
XS8G2 D8G2 BN2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 nf=7 ad=10.44 as=17.4 pd=73.74 ps=122.9 ; LVT PMOS, full VOUT of drive, 85 um for 1 mV at ss_cold

* range bank
* One group a diode, joined at its DC terminal by a switch on R or RN. At the low range a
* small switch on the other line shorts each range diode from its DC terminal to its pump
* node, so that no idle range diode rectifies the carrier into a floating node.
* D1 range clamp
XD1R D1R D1R AR1 GND sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 units still give 0.78 V at 10 uA at fs_cold, and 40 units cost 0.18 uW idle at ss_cold
XS1R D1R R GND GND sky130_fd_pr__nfet_01v8_lvt w=62.5 l=0.15 nf=6 ad=9.062 as=12.08 pd=64.24 ps=85.65 ; LVT at ground; each bank switch is an eighth of its 40-unit size, which cuts the junction charge the idle shorts carry
XK1R D1R RN AR1 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1.3 kohm at 0 C, which holds the idle diode to its pump node; a wider short slowed the start at ss_cold from 34 to 66 us

* D2 range transfer
XD2R AR1 AR1 D2R GND sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.9 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS2R D2R R N1 GND sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; native: an LVT NMOS at N1 has no drive left after body effect
XK2R D2R RN AR1 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D3 range clamp
XD3R D3R D3R AR2 GND sky130_fd_pr__nfet_03v3_nvt w=11 l=0.9 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XS3R D3R R N1 GND sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XK3R D3R RN AR2 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D4 range transfer
XD4R AR2 AR2 D4R GND sky130_fd_pr__nfet_03v3_nvt w=16.5 l=0.9 nf=2 ad=2.392 as=4.785 pd=17.08 ps=34.16
XS4R D4R R N2 GND sky130_fd_pr__nfet_03v3_nvt w=22 l=0.9 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
XK4R D4R RN AR2 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D5 range clamp
XD5R D5R D5R AR3 GND sky130_fd_pr__nfet_03v3_nvt w=24.5 l=0.9 nf=3 ad=2.368 as=7.105 pd=16.91 ps=50.74
XS5R D5R R N2 GND sky130_fd_pr__nfet_03v3_nvt w=22 l=0.9 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
XK5R D5R RN AR3 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D6 range transfer
XD6R AR3 AR3 D6R GND sky130_fd_pr__nfet_03v3_nvt w=36.5 l=0.9 nf=5 ad=4.234 as=8.468 pd=30.36 ps=60.72
XS6R D6R R N3 GND sky130_fd_pr__nfet_03v3_nvt w=43.12 l=0.9 nf=4 ad=6.253 as=9.38 pd=44.28 ps=66.43 ; L = 0.9 um, since at L = 0.5 um the 345 um switch leaked 0.6 uA when off at ss_cold
XK6R D6R RN AR3 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D7 range clamp
XD7R D7R D7R AR4 GND sky130_fd_pr__nfet_03v3_nvt w=54 l=0.9 nf=7 ad=6.711 as=11.19 pd=48.03 ps=80.04
XS7R D7R R N3 GND sky130_fd_pr__nfet_03v3_nvt w=43.12 l=0.9 nf=4 ad=6.253 as=9.38 pd=44.28 ps=66.43
XK7R D7R R AR4 VOUT sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=2.9 as=8.7 pd=20.58 ps=61.74 ; PMOS, since the node rises near VOUT where a native short has no drive; L = 1 um, since 0.35 um leaks around D8R at fs_cold in the high range

* D8 range transfer
XD8R AR4 AR4 D8R GND sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XS8R D8R RN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=5.8 as=11.6 pd=41.16 ps=82.32 ; L = 1 um: at 0.35 um the 400 um switch leaked 1 uA at fs_cold when off, and the idle bank rectified through it
XK8R D8R R AR4 VOUT sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=2.9 as=8.7 pd=20.58 ps=61.74

* wire loads: MIM bottom plates at 2 % of each capacitor, routing estimates elsewhere
CW_RF RF GND 5.2p ; bottom plates of 260 pF of MIM on RF
CW_A1 A1 GND 20f
CW_A2 A2 GND 20f
CW_A3 A3 GND 20f
CW_A4 A4 GND 20f
CW_AR1 AR1 GND 40f
CW_AR2 AR2 GND 40f
CW_AR3 AR3 GND 40f
CW_AR4 AR4 GND 40f
CW_N1 N1 GND 25f
CW_N2 N2 GND 25f
CW_N3 N3 GND 25f
CW_VOUT VOUT GND 35f
.ends multiplier
