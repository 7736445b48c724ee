* pico-doubler multiplier
.subckt multiplier RF VOUT GND N1 N2 N3 B0 B1 B2 BN0 BN1 BN2 R RN

* Diodes are 3.3 V natives at L = 0.9 um. At L = 0.5 um the native sits in moderate
* inversion at zero bias and rectifies about 3:1 at +/-0.2 V, so the short bin was dropped.
* Units grow by the measured body factor of each diode's source level (1 to 16 from D1 to D8).
* The base group is always on; groups of 1, 2 and 4 units follow B0 to B2. Each group's
* switch sits at its diode's DC terminal, so no switch carries the carrier.

* pump capacitors, bottom plate on RF
XCP1 A1 RF sky130_fd_pr__cap_mim_m3_1 w=83 l=83 ; 13.8 pF, twice 7 pF for 25 mV more output at tt
XCP2 A2 RF sky130_fd_pr__cap_mim_m3_1 w=83 l=83
XCP3 A3 RF sky130_fd_pr__cap_mim_m3_1 w=83 l=83
XCP4 A4 RF sky130_fd_pr__cap_mim_m3_1 w=83 l=83

* range pump capacitors, wired to RF in both ranges
XCR1 AR1 RF sky130_fd_pr__cap_mim_m3_1 w=160 l=160 ; 51 pF, droop near 20 mV at 10 uA
XCR2 AR2 RF sky130_fd_pr__cap_mim_m3_1 w=160 l=160
XCR3 AR3 RF sky130_fd_pr__cap_mim_m3_1 w=160 l=160
XCR4 AR4 RF sky130_fd_pr__cap_mim_m3_1 w=160 l=160

* storage capacitors
XCS1 N1 GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF, holds the stage through a carrier cycle
XCS2 N2 GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS3 N3 GND sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* low array
* Switches: LVT NMOS at GND, natives at N1 to N3 (an LVT NMOS at N1 needs about 1 mm
* of width for 3 mV at ss_cold), LVT PMOS at VOUT.
* D1 clamp, unit 1 um
XD1B GND GND A1 GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1G0 D1G0 D1G0 A1 GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1G0 D1G0 B0 GND GND sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD1G1 D1G1 D1G1 A1 GND sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XS1G1 D1G1 B1 GND GND sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1G2 D1G2 D1G2 A1 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XS1G2 D1G2 B2 GND GND sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* D2 transfer, unit 1.5 um
XD2B A1 A1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2G0 A1 A1 D2G0 GND sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2G0 D2G0 B0 N1 GND sky130_fd_pr__nfet_03v3_nvt w=3 l=0.9 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD2G1 A1 A1 D2G1 GND sky130_fd_pr__nfet_03v3_nvt w=3 l=0.9 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XS2G1 D2G1 B1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD2G2 A1 A1 D2G2 GND sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XS2G2 D2G2 B2 N1 GND sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* D3 clamp, unit 2.2 um
XD3B N1 N1 A2 GND sky130_fd_pr__nfet_03v3_nvt w=2.2 l=0.9 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XD3G0 D3G0 D3G0 A2 GND sky130_fd_pr__nfet_03v3_nvt w=2.2 l=0.9 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XS3G0 D3G0 B0 N1 GND sky130_fd_pr__nfet_03v3_nvt w=3 l=0.9 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD3G1 D3G1 D3G1 A2 GND sky130_fd_pr__nfet_03v3_nvt w=4.4 l=0.9 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
XS3G1 D3G1 B1 N1 GND sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD3G2 D3G2 D3G2 A2 GND sky130_fd_pr__nfet_03v3_nvt w=8.8 l=0.9 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94
XS3G2 D3G2 B2 N1 GND sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* D4 transfer, unit 3.3 um
XD4B A2 A2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=3.3 l=0.9 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XD4G0 A2 A2 D4G0 GND sky130_fd_pr__nfet_03v3_nvt w=3.3 l=0.9 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XS4G0 D4G0 B0 N2 GND sky130_fd_pr__nfet_03v3_nvt w=3.5 l=0.6 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XD4G1 A2 A2 D4G1 GND sky130_fd_pr__nfet_03v3_nvt w=6.6 l=0.9 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36
XS4G1 D4G1 B1 N2 GND sky130_fd_pr__nfet_03v3_nvt w=7 l=0.6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XD4G2 A2 A2 D4G2 GND sky130_fd_pr__nfet_03v3_nvt w=13.2 l=0.9 nf=4 ad=1.914 as=2.871 pd=14.36 ps=21.54
XS4G2 D4G2 B2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=14 l=0.6 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* D5 clamp, unit 4.9 um
XD5B N2 N2 A3 GND sky130_fd_pr__nfet_03v3_nvt w=4.9 l=0.9 nf=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
XD5G0 D5G0 D5G0 A3 GND sky130_fd_pr__nfet_03v3_nvt w=4.9 l=0.9 nf=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
XS5G0 D5G0 B0 N2 GND sky130_fd_pr__nfet_03v3_nvt w=3.5 l=0.6 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XD5G1 D5G1 D5G1 A3 GND sky130_fd_pr__nfet_03v3_nvt w=9.8 l=0.9 nf=2 ad=1.421 as=2.842 pd=10.38 ps=20.76
XS5G1 D5G1 B1 N2 GND sky130_fd_pr__nfet_03v3_nvt w=7 l=0.6 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XD5G2 D5G2 D5G2 A3 GND sky130_fd_pr__nfet_03v3_nvt w=19.6 l=0.9 nf=4 ad=2.842 as=4.263 pd=20.76 ps=31.14
XS5G2 D5G2 B2 N2 GND sky130_fd_pr__nfet_03v3_nvt w=14 l=0.6 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* D6 transfer, unit 7.3 um
XD6B A3 A3 N3 GND sky130_fd_pr__nfet_03v3_nvt w=7.3 l=0.9 nf=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
XD6G0 A3 A3 D6G0 GND sky130_fd_pr__nfet_03v3_nvt w=7.3 l=0.9 nf=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
XS6G0 D6G0 B0 N3 GND sky130_fd_pr__nfet_03v3_nvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XD6G1 A3 A3 D6G1 GND sky130_fd_pr__nfet_03v3_nvt w=14.6 l=0.9 nf=2 ad=2.117 as=4.234 pd=15.18 ps=30.36
XS6G1 D6G1 B1 N3 GND sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD6G2 A3 A3 D6G2 GND sky130_fd_pr__nfet_03v3_nvt w=29.2 l=0.9 nf=4 ad=4.234 as=6.351 pd=30.36 ps=45.54
XS6G2 D6G2 B2 N3 GND sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* D7 clamp, unit 10.8 um
XD7B N3 N3 A4 GND sky130_fd_pr__nfet_03v3_nvt w=10.8 l=0.9 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XD7G0 D7G0 D7G0 A4 GND sky130_fd_pr__nfet_03v3_nvt w=10.8 l=0.9 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XS7G0 D7G0 B0 N3 GND sky130_fd_pr__nfet_03v3_nvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XD7G1 D7G1 D7G1 A4 GND sky130_fd_pr__nfet_03v3_nvt w=21.6 l=0.9 nf=2 ad=3.132 as=6.264 pd=22.18 ps=44.36
XS7G1 D7G1 B1 N3 GND sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD7G2 D7G2 D7G2 A4 GND sky130_fd_pr__nfet_03v3_nvt w=43.2 l=0.9 nf=4 ad=6.264 as=9.396 pd=44.36 ps=66.54
XS7G2 D7G2 B2 N3 GND sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* D8 transfer, unit 16 um
XD8B A4 A4 VOUT GND sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XD8G0 A4 A4 D8G0 GND sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS8G0 D8G0 BN0 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XD8G1 A4 A4 D8G1 GND sky130_fd_pr__nfet_03v3_nvt w=32 l=0.9 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XS8G1 D8G1 BN1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XD8G2 A4 A4 D8G2 GND sky130_fd_pr__nfet_03v3_nvt w=64 l=0.9 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XS8G2 D8G2 BN2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* range bank: one group a diode, about nine times the low array at mid code
* D1 range clamp
XD1R D1R D1R AR1 GND sky130_fd_pr__nfet_03v3_nvt w=40.5 l=0.9 nf=10 ad=5.872 as=7.047 pd=43.4 ps=52.08
XS1R D1R R GND GND sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* D2 range transfer
XD2R AR1 AR1 D2R GND sky130_fd_pr__nfet_03v3_nvt w=60.8 l=0.9 nf=10 ad=8.816 as=10.58 pd=63.7 ps=76.44
XS2R D2R R N1 GND sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* D3 range clamp
XD3R D3R D3R AR2 GND sky130_fd_pr__nfet_03v3_nvt w=89.1 l=0.9 nf=10 ad=12.92 as=15.5 pd=92 ps=110.4
XS3R D3R R N1 GND sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* D4 range transfer
XD4R AR2 AR2 D4R GND sky130_fd_pr__nfet_03v3_nvt w=133.7 l=0.9 nf=10 ad=19.39 as=23.26 pd=136.6 ps=163.9
XS4R D4R R N2 GND sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* D5 range clamp
XD5R D5R D5R AR3 GND sky130_fd_pr__nfet_03v3_nvt w=198.5 l=0.9 nf=10 ad=28.78 as=34.54 pd=201.4 ps=241.7
XS5R D5R R N2 GND sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* D6 range transfer
XD6R AR3 AR3 D6R GND sky130_fd_pr__nfet_03v3_nvt w=295.6 l=0.9 nf=10 ad=42.86 as=51.43 pd=298.5 ps=358.2
XS6R D6R RN N3 VOUT sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* D7 range clamp
XD7R D7R D7R AR4 GND sky130_fd_pr__nfet_03v3_nvt w=437.4 l=0.9 nf=10 ad=63.42 as=76.11 pd=440.3 ps=528.4
XS7R D7R RN N3 VOUT sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* D8 range transfer
XD8R AR4 AR4 D8R GND sky130_fd_pr__nfet_03v3_nvt w=648 l=0.9 nf=10 ad=93.96 as=112.8 pd=650.9 ps=781.1
XS8R D8R RN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* wire loads: MIM bottom plates at 2 % of each capacitor, routing estimates elsewhere
CW_RF RF GND 5.2p ; bottom plates of 260 pF of MIM on RF
CW_A1 A1 GND 15f
CW_A2 A2 GND 15f
CW_A3 A3 GND 15f
CW_A4 A4 GND 15f
CW_AR1 AR1 GND 40f
CW_AR2 AR2 GND 40f
CW_AR3 AR3 GND 40f
CW_AR4 AR4 GND 40f
CW_N1 N1 GND 20f
CW_N2 N2 GND 20f
CW_N3 N3 GND 20f
CW_VOUT VOUT GND 30f
.ends multiplier
