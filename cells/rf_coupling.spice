* pico-doubler RF coupling
.subckt rf_coupling RFIN RF GND

* rail from the pad to both sets of pump capacitors
* Drawn as a wide met4 strap, 100 um by 10 um (0.46 ohm), since any real series element costs amplitude.
RRAIL RFIN RF sky130_fd_pr__res_generic_m4 w=10 l=100

* DC level of the rail
* High-resistance poly at 325 ohm/sq: 1080 um by 0.35 um is about 1 Mohm, 0.3 % of the
* input power at 200 mV. xhigh_po was avoided for its false operating points in ngspice.
XRB RF GND GND sky130_fd_pr__res_high_po w=0.35 l=1080

* wire loads: pad and rail
CW_RFIN RFIN GND 50f
CW_RF RF GND 100f
.ends rf_coupling
