* pico-doubler top level
.subckt pico_doubler RFIN VOUT GND READY CODE0 CODE1 CODE2 RANGE
Xrf RFIN RF GND rf_coupling
Xmult RF VOUT GND N1 N2 N3 B0 B1 B2 BN0 BN1 BN2 R RN RNP multiplier
Xsel CODE0 CODE1 CODE2 RANGE RF VOUT GND B0 B1 B2 BN0 BN1 BN2 R RN RNP range_select
Xlim VOUT GND limiter
Xdet VOUT GND READY detector
.ends pico_doubler
