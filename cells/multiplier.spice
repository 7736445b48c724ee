* pico-doubler multiplier
.subckt multiplier RF VOUT GND N1 N2 N3 B0 B1 B2 BN0 BN1 BN2 R RN RNP

* Diodes are 3.3 V natives at L = 0.9 um in fingers of 0.8 ladder units, and a unit grows by
* each diode's body factor (1 to 16 um from D1 to D8). The base of 2.4 units is always on,
* and groups of 3.2, 6.4 and 12.8 units follow B0 to B2, so code 0 to 7 spans 2.4 to 24.8
* units. Each switch sits at its diode's DC terminal, so no switch carries the carrier.
* NMOS lines swing from VOUT to an off level near -0.45 V, PMOS lines from GND to VOUT.
* Trim switches drop at most 1 mV at their groups' peak current at the cold corners.

* pump capacitors, bottom plate on RF
XCP1 A1 RF sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16 ; 20 pF as 4 x 4 units of 25 um, since the layout's generator draws units of at most 30 um; the ideal ladder gains 7 mV at fs_cold over 14 pF
XCP2 A2 RF sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
XCP3 A3 RF sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
XCP4 A4 RF sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16

* range pump capacitors, wired to RF in both ranges
XCR1 AR1 RF sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65 m=36 ; 43.8 pF as 6 x 6 units of 24.65 um, the most that the 320 pF of MIM allows beside the off level's rectifier
XCR2 AR2 RF sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65 m=36
XCR3 AR3 RF sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65 m=36
XCR4 AR4 RF sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65 m=36

* storage capacitors
XCS1 N1 GND sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16 ; 20 pF, holds the stage through a carrier cycle
XCS2 N2 GND sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
XCS3 N3 GND sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16

* D1 clamp, unit 1 um
XD1B GND GND A1 GND sky130_fd_pr__nfet_03v3_nvt w=2.4 l=0.9 nf=3 ad=0.464 as=0.464 pd=4.36 ps=4.36 ; 2.4 units, near the hot corners' widths of highest output on the ideal ladder
XD1G0 D1G0 D1G0 A1 GND sky130_fd_pr__nfet_03v3_nvt w=3.2 l=0.9 nf=4 ad=0.464 as=0.696 pd=4.36 ps=6.54 ; 3.2, 6.4 and 12.8 units reach 24.8 at code 7, the cold corners' width
XS1G0 D1G0 B0 GND GND sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XD1G1 D1G1 D1G1 A1 GND sky130_fd_pr__nfet_03v3_nvt w=6.4 l=0.9 nf=8 ad=0.928 as=1.16 pd=8.72 ps=10.9
XS1G1 D1G1 B1 GND GND sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XD1G2 D1G2 D1G2 A1 GND sky130_fd_pr__nfet_03v3_nvt w=12.8 l=0.9 nf=16 ad=1.856 as=2.088 pd=17.44 ps=19.62
XS1G2 D1G2 B2 GND GND sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; LVT at ground, off at the off level at every corner

* D2 transfer, unit 1.5 um
XD2B A1 A1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=3.6 l=0.9 nf=3 ad=0.696 as=0.696 pd=5.96 ps=5.96
XD2G0 A1 A1 D2G0 GND sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 nf=4 ad=0.696 as=1.044 pd=5.96 ps=8.94
XS2G0 D2G0 B0 N1 GND sky130_fd_pr__nfet_03v3_nvt w=11.6 l=0.65 nf=2 ad=1.682 as=3.364 pd=12.18 ps=24.36 ; natives at N1 at L = 0.65 um, the long bin, which leaks far less at the off level than 0.5 um
XD2G1 A1 A1 D2G1 GND sky130_fd_pr__nfet_03v3_nvt w=9.6 l=0.9 nf=8 ad=1.392 as=1.74 pd=11.92 ps=14.9
XS2G1 D2G1 B1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=23.2 l=0.65 nf=3 ad=4.485 as=4.485 pd=32.09 ps=32.09
XD2G2 A1 A1 D2G2 GND sky130_fd_pr__nfet_03v3_nvt w=19.2 l=0.9 nf=16 ad=2.784 as=3.132 pd=23.84 ps=26.82
XS2G2 D2G2 B2 N1 GND sky130_fd_pr__nfet_03v3_nvt w=46.4 l=0.65 nf=5 ad=8.074 as=8.074 pd=57.42 ps=57.42 ; N1 gets three quarters of VOUT of drive

* D3 clamp, unit 2.2 um
XD3B N1 N1 A2 GND sky130_fd_pr__nfet_03v3_nvt w=5.28 l=0.9 nf=3 ad=1.021 as=1.021 pd=8.2 ps=8.2
XD3G0 D3G0 D3G0 A2 GND sky130_fd_pr__nfet_03v3_nvt w=7.04 l=0.9 nf=4 ad=1.021 as=1.531 pd=8.2 ps=12.3
XS3G0 D3G0 B0 N1 GND sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3G1 D3G1 D3G1 A2 GND sky130_fd_pr__nfet_03v3_nvt w=14.08 l=0.9 nf=8 ad=2.042 as=2.552 pd=16.4 ps=20.5
XS3G1 D3G1 B1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=20 l=0.65 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XD3G2 D3G2 D3G2 A2 GND sky130_fd_pr__nfet_03v3_nvt w=28.16 l=0.9 nf=16 ad=4.083 as=4.594 pd=32.8 ps=36.9
XS3G2 D3G2 B2 N1 GND sky130_fd_pr__nfet_03v3_nvt w=40 l=0.65 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* D4 transfer, unit 3.3 um
XD4B A2 A2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=7.92 l=0.9 nf=3 ad=1.531 as=1.531 pd=11.72 ps=11.72
XD4G0 A2 A2 D4G0 GND sky130_fd_pr__nfet_03v3_nvt w=10.56 l=0.9 nf=4 ad=1.531 as=2.297 pd=11.72 ps=17.58
XS4G0 D4G0 B0 N2 GND sky130_fd_pr__nfet_03v3_nvt w=7.1 l=0.5 nf=1 ad=2.059 as=2.059 pd=14.78 ps=14.78
XD4G1 A2 A2 D4G1 GND sky130_fd_pr__nfet_03v3_nvt w=21.12 l=0.9 nf=8 ad=3.062 as=3.828 pd=23.44 ps=29.3
XS4G1 D4G1 B1 N2 GND sky130_fd_pr__nfet_03v3_nvt w=14.2 l=0.5 nf=2 ad=2.059 as=4.118 pd=14.78 ps=29.56
XD4G2 A2 A2 D4G2 GND sky130_fd_pr__nfet_03v3_nvt w=42.24 l=0.9 nf=16 ad=6.125 as=6.89 pd=46.88 ps=52.74
XS4G2 D4G2 B2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=28.5 l=0.5 nf=3 ad=5.51 as=5.51 pd=39.16 ps=39.16 ; natives at N2 and N3 at L = 0.5 um, where a third of the 0.65 um width drops as little; their sources sit 0.7 V or more above the off level once the rail is up

* D5 clamp, unit 4.9 um
XD5B N2 N2 A3 GND sky130_fd_pr__nfet_03v3_nvt w=11.76 l=0.9 nf=3 ad=2.274 as=2.274 pd=16.84 ps=16.84
XD5G0 D5G0 D5G0 A3 GND sky130_fd_pr__nfet_03v3_nvt w=15.68 l=0.9 nf=4 ad=2.274 as=3.41 pd=16.84 ps=25.26
XS5G0 D5G0 B0 N2 GND sky130_fd_pr__nfet_03v3_nvt w=6.2 l=0.5 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
XD5G1 D5G1 D5G1 A3 GND sky130_fd_pr__nfet_03v3_nvt w=31.36 l=0.9 nf=8 ad=4.547 as=5.684 pd=33.68 ps=42.1
XS5G1 D5G1 B1 N2 GND sky130_fd_pr__nfet_03v3_nvt w=12.4 l=0.5 nf=2 ad=1.798 as=3.596 pd=12.98 ps=25.96
XD5G2 D5G2 D5G2 A3 GND sky130_fd_pr__nfet_03v3_nvt w=62.72 l=0.9 nf=16 ad=9.094 as=10.23 pd=67.36 ps=75.78
XS5G2 D5G2 B2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=24.8 l=0.5 nf=3 ad=4.795 as=4.795 pd=34.23 ps=34.23

* D6 transfer, unit 7.3 um
XD6B A3 A3 N3 GND sky130_fd_pr__nfet_03v3_nvt w=17.52 l=0.9 nf=3 ad=3.387 as=3.387 pd=24.52 ps=24.52
XD6G0 A3 A3 D6G0 GND sky130_fd_pr__nfet_03v3_nvt w=23.36 l=0.9 nf=4 ad=3.387 as=5.081 pd=24.52 ps=36.78
XS6G0 D6G0 B0 N3 GND sky130_fd_pr__nfet_03v3_nvt w=59.2 l=0.5 nf=6 ad=8.584 as=11.45 pd=60.94 ps=81.25
XD6G1 A3 A3 D6G1 GND sky130_fd_pr__nfet_03v3_nvt w=46.72 l=0.9 nf=8 ad=6.774 as=8.468 pd=49.04 ps=61.3
XS6G1 D6G1 B1 N3 GND sky130_fd_pr__nfet_03v3_nvt w=118.5 l=0.5 nf=12 ad=17.18 as=20.05 pd=122 ps=142.3
XD6G2 A3 A3 D6G2 GND sky130_fd_pr__nfet_03v3_nvt w=93.44 l=0.9 nf=16 ad=13.55 as=15.24 pd=98.08 ps=110.3
XS6G2 D6G2 B2 N3 GND sky130_fd_pr__nfet_03v3_nvt w=237 l=0.5 nf=24 ad=34.36 as=37.23 pd=244 ps=264.3 ; N3 gets a quarter of VOUT of drive; 0.89 mV at ss_cold, the worst trim switch (switch_drop deck, schematic)

* D7 clamp, unit 10.8 um
XD7B N3 N3 A4 GND sky130_fd_pr__nfet_03v3_nvt w=25.92 l=0.9 nf=3 ad=5.011 as=5.011 pd=35.72 ps=35.72
XD7G0 D7G0 D7G0 A4 GND sky130_fd_pr__nfet_03v3_nvt w=34.56 l=0.9 nf=4 ad=5.011 as=7.517 pd=35.72 ps=53.58
XS7G0 D7G0 B0 N3 GND sky130_fd_pr__nfet_03v3_nvt w=55.5 l=0.5 nf=6 ad=8.047 as=10.73 pd=57.24 ps=76.32
XD7G1 D7G1 D7G1 A4 GND sky130_fd_pr__nfet_03v3_nvt w=69.12 l=0.9 nf=8 ad=10.02 as=12.53 pd=71.44 ps=89.3
XS7G1 D7G1 B1 N3 GND sky130_fd_pr__nfet_03v3_nvt w=111 l=0.5 nf=12 ad=16.09 as=18.78 pd=114.5 ps=133.6
XD7G2 D7G2 D7G2 A4 GND sky130_fd_pr__nfet_03v3_nvt w=138.24 l=0.9 nf=16 ad=20.04 as=22.55 pd=142.9 ps=160.7
XS7G2 D7G2 B2 N3 GND sky130_fd_pr__nfet_03v3_nvt w=222 l=0.5 nf=23 ad=33.59 as=33.59 pd=238.6 ps=238.6

* D8 transfer, unit 16 um
XD8B A4 A4 VOUT GND sky130_fd_pr__nfet_03v3_nvt w=38.4 l=0.9 nf=3 ad=7.424 as=7.424 pd=52.36 ps=52.36
XD8G0 A4 A4 D8G0 GND sky130_fd_pr__nfet_03v3_nvt w=51.2 l=0.9 nf=4 ad=7.424 as=11.14 pd=52.36 ps=78.54
XS8G0 D8G0 BN0 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XD8G1 A4 A4 D8G1 GND sky130_fd_pr__nfet_03v3_nvt w=102.4 l=0.9 nf=8 ad=14.85 as=18.56 pd=104.7 ps=130.9
XS8G1 D8G1 BN1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XD8G2 A4 A4 D8G2 GND sky130_fd_pr__nfet_03v3_nvt w=204.8 l=0.9 nf=16 ad=29.7 as=33.41 pd=209.4 ps=235.6
XS8G2 D8G2 BN2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 ; LVT PMOS with GND as its on level; off at zero VGS only, so it leaks at the hot corners (switch_leak deck)

* range bank
* One group a diode, joined at its DC terminal by a switch on R (RNP at VOUT). At the low
* range a short on RN ties each range diode's DC terminal to its pump node,
* so that no idle range diode rectifies the carrier into a floating node.
* D1 range clamp
XD1R D1R D1R AR1 GND sky130_fd_pr__nfet_03v3_nvt w=6.4 l=0.9 nf=8 ad=0.928 as=1.16 pd=8.72 ps=10.9 ; 6.4 units, so base and bank make 8.8 units at code 0 and 31.2 at code 7
XS1R D1R R GND GND sky130_fd_pr__nfet_01v8_lvt w=65 l=0.15 nf=7 ad=10.77 as=10.77 pd=76.61 ps=76.61 ; LVT at ground
XK1R D1R RN AR1 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its source is near ground in the high range, where 4 um at L = 0.65 um leaked 70 nA at sf_hot (switch_leak deck, schematic)

* D2 range transfer
XD2R AR1 AR1 D2R GND sky130_fd_pr__nfet_03v3_nvt w=9.6 l=0.9 nf=8 ad=1.392 as=1.74 pd=11.92 ps=14.9
XS2R D2R R N1 GND sky130_fd_pr__nfet_03v3_nvt w=16 l=0.65 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; a third of the width that drops 1 mV at the bank's peak current: at 90 um the idle bank switches conducted at the start, with N1 below ground and R near it, and READY came at 41 us at fs_cold (rect on the schematic)
XK2R D2R RN AR1 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D3 range clamp
XD3R D3R D3R AR2 GND sky130_fd_pr__nfet_03v3_nvt w=14.08 l=0.9 nf=8 ad=2.042 as=2.552 pd=16.4 ps=20.5
XS3R D3R R N1 GND sky130_fd_pr__nfet_03v3_nvt w=16 l=0.65 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 
XK3R D3R RN AR2 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.65 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* D4 range transfer
XD4R AR2 AR2 D4R GND sky130_fd_pr__nfet_03v3_nvt w=21.12 l=0.9 nf=8 ad=3.062 as=3.828 pd=23.44 ps=29.3
XS4R D4R R N2 GND sky130_fd_pr__nfet_03v3_nvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XK4R D4R RN AR2 GND sky130_fd_pr__nfet_03v3_nvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* D5 range clamp
XD5R D5R D5R AR3 GND sky130_fd_pr__nfet_03v3_nvt w=31.36 l=0.9 nf=8 ad=4.547 as=5.684 pd=33.68 ps=42.1
XS5R D5R R N2 GND sky130_fd_pr__nfet_03v3_nvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XK5R D5R RN AR3 GND sky130_fd_pr__nfet_03v3_nvt w=16 l=0.65 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* D6 range transfer
XD6R AR3 AR3 D6R GND sky130_fd_pr__nfet_03v3_nvt w=46.72 l=0.9 nf=8 ad=6.774 as=8.468 pd=49.04 ps=61.3
XS6R D6R R N3 GND sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 ; a quarter of VOUT of drive; 100 um, not the 488 um of 1 mV, whose junctions cost the idle bank 0.1 uW at the cold corners
XK6R D6R RN AR3 GND sky130_fd_pr__nfet_03v3_nvt w=72 l=0.65 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* D7 range clamp
XD7R D7R D7R AR4 GND sky130_fd_pr__nfet_03v3_nvt w=69.12 l=0.9 nf=8 ad=10.02 as=12.53 pd=71.44 ps=89.3
XS7R D7R R N3 GND sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XK7N D7R RN AR4 GND sky130_fd_pr__nfet_03v3_nvt w=36 l=0.65 nf=4 ad=4.698 as=5.22 pd=37.16 ps=41.3 ; natives even at the top: the idle island swings from 0.14 to 0.53 V at ss_cold, and LVT PMOS shorts with their wells on VOUT saw 2.04 V from source to well at 1 V input

* D8 range transfer
XD8R AR4 AR4 D8R GND sky130_fd_pr__nfet_03v3_nvt w=102.4 l=0.9 nf=8 ad=14.85 as=18.56 pd=104.7 ps=130.9
XS8R D8R RNP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=165 l=0.5 nf=17 ad=25.33 as=25.33 pd=179.9 ps=179.9
XK8N D8R RN AR4 GND sky130_fd_pr__nfet_03v3_nvt w=24 l=0.65 nf=4 ad=3.48 as=4.35 pd=25.16 ps=31.45

.ends multiplier
