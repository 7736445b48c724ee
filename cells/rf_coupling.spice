* pico-doubler RF coupling
.subckt rf_coupling RFIN RF GND

* rail wire from the pad to both sets of pump capacitors
* A wire estimate of met4, not a component: any real series element costs amplitude.
RW_RAIL RFIN RF 0.5

* DC level of the rail
* High-resistance poly at 325 ohm/sq: 1080 um by 0.35 um is about 1 Mohm, 0.3 % of the
* input power at 200 mV. xhigh_po was avoided for its false operating points in ngspice.
XRB RF GND GND sky130_fd_pr__res_high_po w=0.35 l=1080

* wire loads: pad and rail
CW_RFIN RFIN GND 50f
CW_RF RF GND 100f
.ends rf_coupling
